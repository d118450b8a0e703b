# hop: fast cycles when band units switch on

The hop bench runs the oscillator in the lower chosen band at the hop word, with vctrl held by the loop filter, and then changes the band lines from code 29 to code 34 at tt (target 800 MHz, hop word 696.1 MHz, vctrl 0.988 V). The ring settles 0.36% above the target, so the hop word's band ratio is good, but the first two cycles after the change run at 855 and 873 MHz. The peak over the target is 7.8% against the 5% that the bench's own goal allows (9.1% before the pre-hop error is taken out), and the shortest output period is 998 ps against 1250 ps. No output misses a pulse or carries a runt.

## Cause

The spike follows the head units that switch on, not the order of the bits. A copy of the hop deck whose rising bits (1 and 5) came 1.5 ns after the falling ones ran one cycle at 384 MHz (code 2 for a moment) and then the same 873 MHz cycle. In both runs the cycle average of vcore rose from 1.201 V to as much as 1.239 V, above its settled 1.227 V, and pbias fell by about 6 mV for two cycles. We read the waveforms as follows. An off unit's tail sits at vdd behind its open switch. When the switch closes, the tail falls to vcore, its charge goes into vcore, and through the head device's gate-drain capacitance it pulls pbias down, which raises the current of every enabled unit. With 34 units switching on, the two effects together give the 8% of the fast cycles, which decay within three cycles. A diagnostic copy with 200 pF on pbias, which holds it (64 CPU s), still ran the cycle that holds the change at 862 MHz with vcore at 1.240 V, but the next one at 837 MHz in place of 873 MHz. So the tails' charge into vcore sets the first fast cycle, and the pull on pbias the second.

## Slower switch gates

Two more copies of the deck had the ring's bit inverters at l=2 in place of l=0.15, which slows the switch gates to a few ns. With the bits switched together the units turning on overlapped those turning off, and the ring ran up to 1248 MHz (56% over the target). With the rising bits 4 ns after the falling ones, the first cycle after the units switched on was still 869 MHz, with vcore at 1.240 V against a settled 1.227 V. The fast cycle therefore does not depend on the gate's speed, which agrees with a charge that comes with every unit that switches on.

The same bench run outside sign-off at ss and ff (python3 benches/hop.py with each corner's header, commit 862a43c) chose hops that switch few units on: codes 33 to 39 at ss (6 units on, none off) and 24 to 28 at ff (4 on). Their peaks over the target were 0.8% and 1.1%, with 0 bad pulses, against 7.8% at tt, where code 29 to 34 switches 34 units on and 29 off. The spike grows with the units that switch on, as the charge reading expects, so the hop between codes with the most bits changing is the one to judge.

## Steered head units

A third attempt, on a copy of the ring, gave each unit a second switch (w=4 l=0.15) from its tail to a dump node, driven by the bit again through one more minimum inverter, so that an off unit's current flows into a diode-connected nfet_01v8 and its tail stays near the core supply. With the dump diode at w=4 l=1 the dump node sat at 1.39 V before the hop against vcore at 1.20 V, and the first cycle after the hop still ran at 886 MHz (9.8% over the target in the hop bench). At w=5.5 l=1 it sat at 1.27 V, the first cycle ran at 824 MHz, and the hop bench read 1.35% over the target (2.9% before the pre-hop error is taken out), a shortest period of 1215 ps and no bad pulses. The vco bench at tt on the same copy chose the same bands (29 and 34) with the range, overlap, loaded top and start gaps within 0.1% and 0.02 degree of the ring without steering.

The copy is not in spice/ring.sp yet. The hop deck's operating point no longer converges by gmin or source stepping on it, with or without a nodeset on the dump node, and falls back to the transient operating point (137 CPU s for the operating point alone, and 223 against 59 for the hop run). The loop, integer, phases and model benches all start from such operating points, and the model's `.noise` needs one, so the steering waits until its operating point converges. It goes in with the drawn ring, where the head array is laid out again.

| hop bench at tt (schematic) | ring without steering | steered, dump diode w=4 l=1 | steered, dump diode w=5.5 l=1 |
|---|---|---|---|
| dump node before the hop (V) | none | 1.39 | 1.27 |
| first cycle after the units switch on (MHz) | 873 | 886 | 824 |
| peak over the target (%) | 7.8 | 9.8 | 1.35 |
| shortest period (ps) | 998 | 1121 | 1215 |
| hop run (CPU s) | 59 | 259 | 223 |

## Status

The goal is listed as unmet after three attempts. The ring's core, head units and switches have since gone to twice the width for quadrature (`phases-quadrature-settled.md`). With the bit inverters still at the minimum the hop then ran 19.1% over the target, since the wider switch gates slowed and the units turning on overlapped those turning off, as with the slow gates below. With the bit inverters at twice the minimum it reads 7.95% (`signoff sim` of the hop bench, schematic). Steering the off units' current into a dump node near the core supply meets it at tt on a copy, and waits for an operating point that converges. A logic that switches the bits in two steps does not help, as the runs show.

| hop deck at tt (schematic) | bits together | rising bits 1.5 ns later | slow gates, together | slow gates, rising bits 4 ns later |
|---|---|---|---|---|
| fastest cycle after the units switch on (MHz) | 873.2 | 873.5 | 1248.0 | 869.1 |
| settled, pre-hop error included (MHz) | 811 | 813 | 794 | 810 |
| highest cycle average of vcore / settled (V) | 1.239 / 1.227 | 1.231 / 1.227 | 1.316 / 1.222 | 1.240 / 1.227 |
| CPU s | 76 | 73 | 70 | 79 |
