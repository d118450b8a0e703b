# ring: phase noise over the ring's jitter share at 400 MHz

The jitter budget ("coiquad architecture", section Budgets) gives the ring 9 ps rms from 10 kHz to 25 MHz. The ring's own phase noise takes 12.3 to 14.7 ps of that at 405 MHz, so the low end misses its share, while 795 MHz fits with 8.2 to 8.6 ps. These are estimates from the schematic. The impulse sensitivity comes from charge kicks in a transient and the sources from `.noise` at 32 bias points of one cycle, since ngspice's devices are silent in transient (`coiquad/ring_noise.py`, commit 22aeb46, buffers as load as in the vco bench, vctrl set for the target with the vco bench's frequency decks). The jitter is S_phi times |1/(1+G)|^2, with G the first-cut filter of the same document (R1 16 kΩ, C1 50 pF, C2 2 pF, R3 16 kΩ, C3 0.8 pF) and its gain set for a crossover at 0.85 MHz, and no other source in the loop. A run that kicked p180 in place of p0 (tt, 405 MHz, the same slots) gave the same ISF half a period later (rms 1.024 against 1.010, dc 0.436 against 0.437), which bears out the symmetry that lets p0 stand for all four nodes.

| corner | band, vctrl | carrier, MHz | S_phi at 100 kHz, 1 MHz, 10 MHz, dB rad^2/Hz | corner, kHz | ring jitter, ps (white part, flicker part) |
|---|---|---|---|---|---|
| tt | 28, 0.569 V | 405.9 | -70.2, -94.2, -115.2 | 111 | 12.3 (10.4, 6.7) |
| ss | 32, 0.541 V | 405.4 | -70.1, -93.5, -114.3 | 87 | 13.2 (11.5, 6.5) |
| ff | 23, 0.606 V | 405.9 | -67.6, -92.8, -114.6 | 222 | 14.7 (10.8, 9.9) |
| tt | 33, 0.983 V | 793.2 | -66.0, -91.7, -113.8 | 288 | 8.6 (6.1, 6.2) |
| ss | 37, 1.001 V | 793.6 | -66.7, -92.1, -113.9 | 248 | 8.2 (6.0, 5.6) |
| ff | 27, 1.042 V | 793.4 | -65.9, -91.7, -113.9 | 308 | 8.6 (5.9, 6.2) |

The loop removes most of the flicker part, which lies below the crossover, so what is left is mostly the white noise of the sixteen core devices. Each of the four devices that end on a node gives 13 to 53% of S_phi at 1 MHz, the feedforward NMOS the most. The phase noise at 1 MHz is only 1 to 2.5 dB lower at 405 MHz than at 795 MHz, while a given phase error is twice the time at half the frequency, which is why the low end misses. The PMOS devices add almost no flicker noise, because their noise charge leaves the core supply as it enters the node, and the supply's sensitivity (about 1 against a node's peak of about 2.1, in units of the node's qmax) cancels the dc of the node's own ISF. The flicker part that remains is the NMOS devices', and it is largest at ff and -40 °C.

No attempt on the ring has been made yet. The phase noise of a ring falls as its power rises, so the direct lever is more current per stage at the same frequency, through wider core devices with the head current scaled with them. A wider loop suppresses more of the ring but passes more of the modulator, whose share is larger.
