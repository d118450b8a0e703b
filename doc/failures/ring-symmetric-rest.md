# ring: matched ring resting at its symmetric point

With the start-up MIM capacitors removed, a supply ramp with every node at 0 V (uic) left the bare ring at band code 63 at tt with all four nodes equal to within 10 nV for about 55 ns, although the head source carried full current from the first nanosecond. It started only once rounding noise had grown, which is no guarantee in another netlist or simulator. The cause is that an exactly matched ring has an equilibrium with all nodes equal, and a ramp that moves every node alike never leaves it.

Xmain_n0 is now 4.02 um wide against 4 um for the other main NMOS. With that offset the same ramp split p0 and p180 by 14 mV in the first 5 ns and the ring oscillated in quadrature within a few cycles. The offset moves the settled gaps by a few hundredths of a degree, far below the 4 degree quadrature row, and costs no speed, while the capacitors it replaces cost 18% of the top frequency. Note that real mismatch will be larger than this offset, so silicon does not rely on it.
