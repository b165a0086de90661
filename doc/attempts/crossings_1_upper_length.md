# VREF and IREF at the resistor crossings, attempt 1: shorter upper SCCT devices

The upper NMOS SCCT devices were drawn at 4 um against 8 um for the lower devices, so that the threshold difference of the two lengths adds a term to V_PTAT that rises at ff and offsets the fall of V_CTAT there. The TC was rebalanced with the resistor ratio afterwards.

Result, from `power_up` on a copy of the configuration with the crossing corners: the spread of VREF across the crossings was unchanged once the TC was rebalanced, because the added term is itself temperature dependent and the rebalance cancels it. The 8 um length was kept for every SCCT device, which also keeps the threshold out of the SCCT ratio.
