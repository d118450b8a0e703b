# v2i: band span short of 1.45

With a fixed part of 11 bias units (55 uA) the converter's current rose about 1.8 times over the window, and the vco bench at tt measured a least band span of 1.43 (band code 12, 394 to 608 MHz). The loaded ring's frequency follows only about the 0.6 power of its core current, because the core supply rises with the current and the buffer inputs add a fixed load, so the current ratio must be larger than the frequency span. The fixed part is now 6 units (30 uA) and the limit 15 units, which gives a current ratio of about 2.2 to 2.7 over the window at the three corners. The band table moved up by two codes at the bottom to keep 800 MHz within reach at ss.
