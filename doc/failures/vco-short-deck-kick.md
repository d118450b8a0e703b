# vco bench: short tuning decks read high after the kick

The tuning decks start the ring with its four nodes kicked 0.15 V either side of a middle, let it run 5 ns and time eight cycles. With the middle at half the operating point's core supply, they read about 0.8% above a ring that had run for 50 to 80 ns (tt, code 34, vref_hi), and 1.4% at the bottom of the lowest tt band (code 29, vref_lo: 376.5 against 371.2 MHz settled over 60 to 90 ns). The loop on transistors then settled near a vctrl 10 mV above the one that the vco bench had given for the target.

The cause is the output buffers' coupling capacitors. With the ring held at its kicked levels the operating point puts the core supply near 1.70 V at tt, so the middle was 0.85 V, but the running ring's nodes average about 0.51 V with the core at 1.26 V. Each coupling capacitor starts charged for the wrong mean and recovers through the buffer's self-bias with a time constant of about 20 ns. Until it has, the first buffer stage sits off its trip point and loads the ring a little less.

Each kicked deck now runs the ring for 100 steps first, takes the mean of the four phases over the last two thirds of that run (the fundamental cancels in the sum of four phases in quadrature), restarts the kick around it and then measures. The short decks now read within 0.05 to 0.3% of the settled ring:

| corner | band, vctrl | short deck before, MHz | after, MHz | settled, 60 to 90 ns, MHz |
|---|---|---|---|---|
| tt | 29, vref_lo | 376.5 | 372.0 | 370.9 |
| ff | 25, vref_lo | 323.6 | 319.8 | 319.2 |
| tt | 34, vref_hi | not run | 965.6 | 964.7 |
| ss | 34, vref_hi | not run | 931.4 | 930.9 |

The first run adds about an eighth to each tuning deck.
