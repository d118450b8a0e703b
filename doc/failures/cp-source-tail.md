# cp: source-node tail made the pump deliver too much charge

The first pump used pfet_01v8_lvt w=2 l=8 units on the UP side. Behind the pfd at tt with code 32, it delivered 16.7 fC a cycle net UP with fb in phase, and 60.7 fC with fb 2 ns late, against about 25 fC plus the in-phase offset.
When a source switch opens, the switch no longer supplies the units' common source node, but the units keep pulling current from it into out while that node falls, and their 16 um2 gates (held at pcp) make that node large. The UP node is several times larger than the DN node, so the tails do not cancel.
Shrinking the units to w=1 l=4 cut the in-phase charge to 4.2 fC but broke the 2% UP/DN match at 1.2 V (up to 4.2% with short NMOS units too).
The pump now uses w=0.7 l=6 PMOS units with the w=0.5 l=8 NMOS units kept. This holds the DC match within 1.5% over the window and cuts the in-phase charge to 5.1 fC a cycle (400 ps of Icp) at tt, 4.8 fC (315 ps) at ff and 9.2 fC (900 ps) at ss. The extra charge for a 2 ns lag was 1.22, 0.98 and 1.29 times Icp times 2 ns at tt, ss and ff. The deck now prints the gain around the lock offset instead, as told in the note on the pump's incremental gain. The loop will settle with fb ahead of ref by that offset, which the integer bench's spur figure has to show.
At the crossing of ff models, 125 C and 1.71 V, the in-phase charge is 17 fC a cycle (1.3 ns of Icp), and part of it is leakage through the select switches (see cp-select-leakage).
