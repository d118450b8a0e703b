# vforce: settling through the bias ladder

With ideal window references, vctrl settles to within 2 mV of vref_hi in 3.0 us at tt when the filter is attached. A scratch run at tt that fed vforce from two copies of `bias` instead took 43 us to reach vref_lo and 54 us to reach vref_hi from 0 V, and the error was still 0.55 V 5 us after force_hi was asserted. The window ladder has a Thevenin resistance of about 120 to 130 kohm at its taps, which is far above the gate's 0.3 kohm and sits in series with the 52 pF of the filter. The tap also dips by 46 mV when force_hi closes, and vref_hi sets the pump's unit current. The fix is not in vforce. Either the taps need a buffer or a much lower source resistance, or the sequencer has to wait about 60 us after each force before it counts. Until one of these is chosen, the calibration counts taken with the real ladder will carry this error.
