# lpf: mult= ignored on kit devices

A check deck for the filter's devices gave the same value for a high_po_0p35 resistor with mult=2 as with none, and the same 1.79 pF for a MIM with mult=7 as for one unit. In the combined models the kit subcircuits pass mult only into their mismatch term, and the same holds for nfet_01v8. The instance multiplier m= on the kit subcircuit does scale the device. We wrote C1 and C2 as repeated instances, which also matches the 30 um limit of the MIM generator.
