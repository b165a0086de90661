# Start from a supply ramp with EN tied high, attempt 1: firing sink and injector

With the grounded compensation capacitor, `make crossings` on commit 1af84ce found that the start from a 20 us supply ramp with EN tied high had not settled 70 us after the ramp at fs, 1.0 V and 100 C (VREF 0.12 V from 90 to 100 us, row startup of `power_up`). The EN cycle that follows starts the loops there (VREF 0.520 V), and the same corner at -20 C starts from the ramp. During the ramp the start-up sink runs from a low supply, so the injector lets go at a few nanoamperes, and the OTA then charges the 15 pF on the stage gate from a tail current that grows only with the loop.

The attempt raised the release threshold while the injector fires, from two sink units to five (four switched sinks), and doubled the injector to 1u/8u, so that the loop leaves the injector at a higher current and the stage gate charges faster. `signoff sim` of `power_up`, `power_on`, `en_level`, `wakeup` and `power_down` at the three corners and the twelve crossings, at -20 and 100 C, gave:
- fs, 1.0 V, 100 C: started = 1, power-on in 41.1 us.
- tt at 100 C: started = 0, power-on in 67.8 us, against 38.6 us before the attempt. tt is a sign-off corner, so row startup would fail in CI.
- sf, 1.0 V, 100 C: started = 0, power-on in 176 us, and `power_down` found the circuit not yet running after 150 us.
- The longest injector run with EN between the rails fell from 4.86 to 2.77 us at slow_cold, and wake-up from EN stayed at 17.5 us or less.

The time of the ramp start moves with the moment the injector lets go during the ramp, which changes from corner to corner, so a larger release threshold moves the slow case instead of removing it. The circuit was left as it was. A sink that holds its threshold at low supply, or a hold of the injector until the supply is up, is the next step.

Best figure: VREF 0.12 V from 90 to 100 us at fs, 1.0 V and 100 C after a 20 us ramp with EN tied high.
