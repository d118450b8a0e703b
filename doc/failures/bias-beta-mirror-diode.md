# bias: beta multiplier latched at its high-current state

The first netlist of the beta multiplier settled at nbias = 1.19 V and 42 uA at tt, with the PMOS gates pulled almost to ground, whatever the length of the source resistor.
The wide NMOS side drained into one net and the PMOS "diode" had its gate on another, so no device closed the mirror and the loop ran until the PMOS devices entered triode.
The wide side now drains into beta_gate, which is also the diode's gate and drain. After that the resistor was sized by a sweep at tt (xhigh_po_0p35, l = 2.5 um gives 5.00 uA), and the operating point gives 5.00, 5.38 and 5.11 uA at tt, ss and ff.
