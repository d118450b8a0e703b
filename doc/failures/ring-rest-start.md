# ring: no oscillation 50 ns after power-up

From a supply ramp with every node at 0 V, the vco bench found the ring still static at 50 ns in both the lowest and the highest table band, with the core supply near 0.2 V and the four nodes parked at unequal levels between 0.2 and 0.55 V. We first took this for a static state of the ring itself and tried lvt core PMOS, a 1 pF decoupling capacitor on the core supply and feedforward ratios of 0.3, 0.7 and 1.0; none of them changed it. A 300 ns run then showed that nbias stays below 0.3 V for the first 25 ns and reaches 0.68 V only near 75 ns, because the bias reference starts slowly against its own 1 pF, so v2i and the head source deliver almost nothing before then. The ring starts within a few nanoseconds of the bias and runs in quadrature from about 75 ns. The decoupling capacitor was dropped again. Because nbias keeps creeping up for a while after that, the ring at band code 12 still ran near 200 MHz at 140 ns, too few edges for a judgement in a 20 ns window, so the rest case now runs to 180 ns and is judged from 140 ns on.

A perfectly matched netlist can also sit at its symmetric point (all four nodes equal) after a ramp. Node p0 therefore carries a small MIM capacitor to vdd and the other nodes an equal one to vss, so the ramp pushes the ring off that point while the four loads stay equal.

Still open at ss (1.71 V, 125 C): in a 400 ns run of the lowest band at vref_lo from power-up, nbias reached 0.61 V at 100 ns, the start-up device let go near 130 ns, and nbias was still rising at 400 ns (0.73 V). The ring ran at 131 MHz in the 140 to 180 ns window, with too few edges for a judgement there, and in quadrature at 160 MHz from 200 ns, against about 277 MHz settled. The bench keeps its window, so that start fails at ss; a faster bias start (a smaller nbias capacitor or a stronger start-up device) is the fix to try.

The start-up capacitors were removed later for speed, and a small offset in one main NMOS now moves the ring off its symmetric point (doc/failures/ring-symmetric-rest.md).
