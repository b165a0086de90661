# VREF and IREF at the resistor crossings, attempt 3: size of the PMOS SCCT

The upper PMOS SCCT device was made wider and narrower, and both devices were tried at 0.5, 1, 4 and 8 um, to find a bias at which V_CTAT moves less with the PMOS threshold relative to its temperature slope.

Result, from stand-alone PMOS SCCT decks and `power_up`: the relative spread of V_CTAT between ss and ff stayed at 7.3 to 7.8 % at every size, +47 and -49 mV at 27 C. A weak-inversion gate-source voltage extrapolates to the threshold at 0 K, so its process spread relative to its value cannot be sized away. The sizes of the first cut (2u/1u and 40u/1u) were kept.

Best figures after the three attempts, from `make crossings` on the settled circuit: VREF 0.4439 V and IREF 0.793 uA at ff with wcs passives, 1.32 V and 100 C, 0.4426 V and 0.790 uA there at 1.0 V, 0.5514 V and 1.225 uA at ss with bcs passives, 1.0 V and -20 C.
