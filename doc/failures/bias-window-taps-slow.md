# bias: window ends too weak to drive the filter through vforce

The first bias took vref_lo and vref_hi straight from the ladder taps, which sit behind about 120 kohm.
A run of vforce fed from bias took 43 us to bring the 52 pF filter to vref_lo and 54 us to vref_hi, and vref_hi dipped by 46 mV when force_hi closed, which also moved the pump's unit current.
The taps now feed two followers with 20 uA tails and about 1 pF on each output, and the pump's amplifier reads the raw tap, so a forced filter no longer disturbs the unit current.
In a scratch run of bias, vforce and the filter from 0 V, vctrl came within 5 mV of the tap in 7 to 13 us after force_hi at tt, ss and ff, and within 13 us of force_lo at tt and ff.
The followers leave the window ends 4 to 6 mV high (vref_lo) and 2 to 3 mV low (vref_hi), and bias_tb holds both within 10 mV.
