# v2i: band frequency drifts with temperature

At a fixed vctrl the oscillator ran 27% faster at 125 °C than at -40 °C (ss, band code 37, vctrl at mid-window), while a band holds a target with only about 14% of room each way. A band chosen cold would be lost as the die warms, and nothing recalibrates while the clock runs.

We traced it to three parts that all rose with temperature. The fixed part and the limit copy nbias, which rose 1.7 times from -40 to 125 °C (see the note on the nbias spread). The linear part rose about 30%, because the lvt control device loses threshold when hot while its xhigh_po degeneration holds its value. Only the ring itself pulls the other way, running roughly 5 to 14% slower when hot at a fixed current, more at ff than at ss.

Both resistors are now an n-diffusion segment (`res_generic_nd`, which rises about 26% over the range) in series with a `res_high_po` segment. In v2i the diffusion half cancels most of the threshold drift of the linear part. In the bias block the mix leaves nbias rising about 25%, which is roughly what the ring's own slowing needs. The drift deck (band code 37, vctrl at 17/36 of vdd, the ring of this branch with its four buffer loads) gives:

| process | before, MHz (-40 / 27 / 125 °C) | drift | after, MHz (-40 / 27 / 125 °C) | drift |
|---|---|---|---|---|
| ss, 1.71 V | 589 / 677 / 751 | ±12.0% | 693 / 744 / 755 | ±4.3% |
| tt, 1.80 V | 827 / 892 / 946 | ±6.7% | 882 / 899 / 878 | ±1.2% |
| ff, 1.89 V | 1109 / 1151 / 1181 | ±3.1% | 1076 / 1059 / 1004 | ±3.5% |

Drift is (highest − lowest)/(highest + lowest) of the three readings.

The limit was cut from 15 to 14 units. With the new nbias a 15th unit let the railed converter at ss and 125 °C reach 1.36 times its current at vref_hi, above the v2i deck's 1.35.

Some drift is left, because ss still rises 9% from cold to hot while ff falls 7%, and one fixed mix can't flatten both. The compensation also rests on the kit's temperature coefficients for n-diffusion and high_po. The kit's xhigh_po body is a behavioural resistor, and in ngspice it reads the same from -40 to 125 °C even though its model card gives about -0.26%/°C, so xhigh_po is no longer used where a temperature coefficient matters.

## With the faster ring

The ring was then rebuilt for speed with regular-threshold core PMOS (doc/failures/ring-top-speed-ss.md), and its own frequency at a fixed current now rises about 22% from -40 to 125 °C, where the lvt ring's fell. The v2i current still rises about 18% over the range, so the two add. The drift deck on the new ring (`make drift CORNER=...`, results in doc/runs/drift.txt) moves ±17.9% at tt and ±20.4% at ss, against the deck's ±5%, and the vco bench's room figure is negative at every corner. That deck is therefore run on its own and not in the CI deck set, and the miss stands in the pending list.

To hold the band again the v2i current must fall about 18% from cold to hot. None of the resistor mixes tried in the converter made it fall at all (all n-diffusion degeneration still rose 6 to 14%). The routes left are a ring whose core threshold drift is smaller (lvt PMOS at its 0.35 µm minimum length was the old ring, too slow at ss), a current that falls with temperature from a CTAT reference, or a recalibration while the clock runs. For the last, two comparators would watch vctrl against points a little inside vref_lo and vref_hi, and while locked the logic would answer a flag by a hop to the neighbouring band, as in a move that leaves its band, with the clock running. None of these is built yet.

## A unit current that falls when hot

The fixed and limit parts now copy a unit made inside v2i rather than nbias. A wide `nfet_01v8` (w=32, l=1) runs near weak inversion at 10 µA, and a follower holds its Vgs across 215 µm of n-diffusion. The Vgs falls about 19% from -40 to 125 °C while the resistor rises 26%, so the unit falls about 27%, nearly the same at every process. A PMOS mirror feeds the sense device and copies the unit into two local `nfet_01v8` w=2 l=2 devices, which the six fixed and the limit units copy as they copied nbias before. The loop also rests with no current. A start node, pulled up by a long PMOS and pulled down by a copy of the unit, drives a kick device that pulls the mirror gates down until the unit is up. That start-up needs no nbias, so nbias no longer enters v2i (the port stays). nbias itself is unchanged, so dutyreg and the bias block's buffers see the same current as before.

The linear part is unchanged. It still rises a few percent when hot, and the steeper fall of the fixed part pays for it at mid-window. The converter's output, read through a head unit copy in the v2i deck, is:

| process | fixed part, µA (-40 / 27 / 125 °C) | mid-window, µA | vref_hi over vref_lo | vdd over vref_hi |
|---|---|---|---|---|
| ss, 1.71 V | 37.5 / 33.0 / 27.3 | 57.7 / 54.5 / 49.3 | 2.22 / 2.25 / 2.21 | 1.32 / 1.25 / 1.17 |
| tt, 1.80 V | 38.9 / 34.0 / 28.3 | 65.8 / 61.6 / 55.3 | 2.34 / 2.32 / 2.21 | 1.21 / 1.15 / 1.09 |
| ff, 1.89 V | 40.2 / 35.0 / 29.6 | 74.7 / 69.4 / 62.3 | 2.41 / 2.32 / 2.13 | 1.12 / 1.08 / 1.04 |

The drift deck (band code 37, vctrl at 17/36 of vdd, four buffer loads) now holds its ±5% at every corner:

| process | before, MHz (-40 / 27 / 125 °C) | drift | after, MHz (-40 / 27 / 125 °C) | drift |
|---|---|---|---|---|
| ss, 1.71 V | 536.7 / 651.6 / 811.6 | ±20.4% | 661.2 / 683.6 / 708.8 | ±3.5% |
| tt, 1.80 V | 672.4 / 798.8 / 966.5 | ±17.9% | 794.8 / 815.7 / 838.1 | ±2.7% |
| ff, 1.89 V | 844.8 / 984.5 / 1158.5 | ±15.7% | 960.1 / 979.1 / 999.9 | ±2.0% |

At vref_hi the band is flatter still (ss 933 / 949 / 942 MHz). The railed control now runs fastest when cold, where the limit is largest. With 14 limit units the v2i deck read 1.356 times the window top at ss and -40 °C, so the limit was cut to 13 units (1.32 there). In code 34 with vctrl at vdd the ring runs 1095 / 1069 / 995 MHz at ss, 1223 / 1171 / 1081 MHz at tt and 1349 / 1283 / 1188 MHz at ff, so the ring at the v2i limit is slower than before in the hot corner where the divider's counting margin is shortest.

The vco bench at ss (bands 31 and 36) now gives `drift_room_min_pct` = 6.16, `f_vlimit_mhz` = 978.83, a range of 377.28 to 870.57 MHz and a worst start gap of 0.106°, with no start failure. At ff (bands 22 and 26, calibrated at -40 °C and judged at 125 °C) it gives `drift_room_min_pct` = -0.19, a range of 367.30 to 948.72 MHz, `f_vlimit_mhz` = 1044.11 and a worst start gap of 0.122°. The ff bands fall slightly too much when hot, because the ring's own rise at ff (about 21%) is smaller than at ss (about 23%) while the unit falls 27% at both.

The reference adds 33 µA to v2i's supply (its own 10 µA branch, the 10 µA that feeds the sense device, the 10 µA copy into the local unit and the start node). At tt, 27 °C and mid-window, v2i draws 91.4 µA where it drew 58.4 µA, and the bias block 71.7 µA as before.

### Routes tried on the way

- Threshold cancelled in the linear part by a replica. The degeneration returned to the source of a second lvt device (w=16, l=1) whose gate sat on a tap of a vdd ladder, with the limit units below that source. The replica's source sits a Vgs under its gate, and with the gate at 0.9 V the limit units were left 0.2 V. Moving the tap down to where the linear part should start (about 0.5 V) left them none. At the 0.9 V tap the linear part gave only 6 µA at mid-window against about 28 µA before, and the span fell to 1.80 against the deck's 1.9, so the route was dropped.
- A unit set by an amplifier holding the sense device's Vgs across the resistor. The reference device's source sat at 0.6 V, and body effect raised its Vgs so far that the amplifier's output reached 1.69 V at ss and -40 °C on a 1.71 V supply and lost regulation (0.625 V held against 0.677 V asked). The self-biased loop above needs no amplifier.
- In the self-biased loop, mirror devices of w=2, l=2 dropped 1.09 V at ss and -40 °C, which left the follower no drain voltage and collapsed the loop. They are now w=6, l=1.
- The first start-up was a narrow, long device gated by nbias. From a rest start at ss it brought the unit up only about 240 ns after the supply, because nbias itself takes about 100 ns and the device then had less than 0.1 V of overdrive. The vco bench's rest start in code 31 was still settling at its 300 ns stop and read a 10.33° gap error. With the start node the unit is up about 50 ns after the supply and pbias about 90 ns, and that start reads 0.08°.

### What is left

The linear part's threshold drift is still not cancelled, so the mid-window frequency still rises 4 to 7% from cold to hot, while at vref_hi it moves ±0.8% at ss, ±1.4% at tt and ±3.6% at ff. At ff the band top falls 7% from cold to hot, and the vco bench is left 0.19% short of room there. A little less fall in the unit (a share of `res_high_po` in Rref) would trade ff against ss and was not tried. The compensation rests on the kit's temperature models for n-diffusion and for a weak-inversion NMOS. The start-up is checked by the v2i deck from a 1 µs supply ramp at -40, 27 and 125 °C. In that deck a sweep run after a transient at another temperature settled on an operating point that a fresh operating point does not reproduce, so the deck runs every sweep before the start-up transients.

## A steeper unit for the band bottom

The vco bench's own runs at ff showed that the least room was not at a band top. It was at 400 MHz, at the bottom of the lowest band, which rose when hot. At vref_lo the linear part already conducts, and its lvt control device gains current when hot as its threshold falls. At tt a copy of one head unit carries 4.24 µA at vctrl = 0 and 4.72 µA at 0.5 V at 27 °C, against 3.47 µA and 4.27 µA at 125 °C, so the linear part's share of the bottom current nearly doubles (10% to 19%) from 27 to 125 °C. The bottom of the lowest band rose 6.1% from 27 to 125 °C at tt (code 28, 374.7 to 397.4 MHz, room 0.67%) and 9.1% from -40 to 125 °C at ff. A unit that falls less, such as a share of `res_high_po` in Rref, would raise those bottoms further, so the unit must fall more instead.

The sense device is now twice as wide (w=64, l=1), further into weak inversion, so its Vgs falls faster when hot. Rref is cut from 215 to 204 µm to keep the unit at 27 °C. The fixed part now falls 30% from -40 to 125 °C at tt, where it fell 27%. A deck with the lowest and the highest chosen band at the window ends compared three sense widths, each with Rref cut to keep the 27 °C current:

| sense device, Rref | ff, code 22 bottom, 125 over -40 °C | tt, code 28 bottom, 125 over 27 °C | ff, code 26 top, 125 over -40 °C |
|---|---|---|---|
| w=32, 215 µm | 1.116 | 1.057 | 0.964 |
| w=64, 204 µm | 1.088 | 1.038 | 0.941 |
| w=128, 193 µm | 1.057 | 1.017 | 0.914 |

That deck reads about 7% above the vco bench's decks in absolute terms (tt code 28 at vref_lo gave 402.9 MHz against 374.7 MHz), so only its ratios were used. The w=128 row may come from the false operating point described below.

The v2i deck with w=64 gives:

| process | fixed part, µA (-40 / 27 / 125 °C) | mid-window, µA | vref_hi over vref_lo | vdd over vref_hi |
|---|---|---|---|---|
| ss, 1.71 V | 37.9 / 32.9 / 26.7 | 58.0 / 54.4 / 48.5 | 2.21 / 2.25 / 2.23 | 1.32 / 1.25 / 1.15 |
| tt, 1.80 V | 39.2 / 33.9 / 27.5 | 66.1 / 61.4 / 54.5 | 2.34 / 2.32 / 2.22 | 1.22 / 1.15 / 1.08 |
| ff, 1.89 V | 40.5 / 34.8 / 28.7 | 75.1 / 69.2 / 61.3 | 2.41 / 2.32 / 2.12 | 1.12 / 1.07 / 1.04 |

The ring, vforce and lpf decks pass at all three corners. The drift deck (band code 37, vctrl at 17/36 of vdd) gives:

| process | MHz (-40 / 27 / 125 °C) | drift |
|---|---|---|
| ss, 1.71 V | 665.0 / 682.7 / 699.1 | ±2.5% |
| tt, 1.80 V | 798.4 / 814.2 / 826.8 | ±1.7% |
| ff, 1.89 V | 963.6 / 976.8 / 986.7 | ±1.2% |

The vco bench, run with the tuning decks that start from the middle of the ring's swing, gives:

| figure | tt | ss | ff |
|---|---|---|---|
| chosen band codes | 28, 33 | 32, 37 | 23, 27 |
| `drift_room_min_pct` | 2.83 | 8.14 | -1.18 |
| range, MHz | 373.67 to 949.48 | 375.83 to 874.16 | 379.81 to 976.15 |
| `overlap_min_pct` | 88.42 | 80.14 | 93.12 |
| `f_vlimit_mhz` | 1072.46 | 977.13 | 1079.33 |
| worst start gap, degrees (no start failure) | 0.088 | 0.103 | 0.129 |
| `bench_cpu_s` | 463 | 391 | 508 |

At ff the lowest band's bottom now rises 6.6% from -40 to 125 °C (code 23, 379.8 to 404.8 MHz), against 9.1% before, but the band rule places that bottom as high as 400/1.05 MHz, so any rise beyond 5% leaves no room. With the tuning decks' new start the ff curves also moved up, and the rule took code 23 where it took 22, with its bottom at 379.8 MHz, just under the rule's 381.0 MHz. At tt the bottom of code 28 now rises 4.1% from 27 to 125 °C (373.7 to 389.0 MHz), and the room there went from 0.67 to 2.83%. At ss the bands are calibrated at 125 °C and judged at -40 °C, and the steeper unit brings them closer together there (code 32 bottom 375.8 MHz hot, 369.9 MHz cold).

A sense device of w=128 with 193 µm of Rref was also built. At ff the vco bench then read `drift_room_min_pct` = 4.98 (codes 22 and 26). The v2i deck failed at every corner, however, because the converter started from a supply ramp settled 21 to 24% below its mid-window current. A transient at tt and 27 °C found both of that deck's converters with sense_gate at 0.30 V and the start node at 1.07 V, so the kick device stayed on and carried the unit's current past the sense device. The lpf deck also failed at ss and ff. That size was withdrawn.

### What is left

The ff room is still short. The bottom of the lowest band must rise less than about 4% from -40 to 125 °C to keep room for any placement the band rule may choose. A sense device of w=96 with 198 µm of Rref failed the v2i deck's ramped start in the same way (28.7% off at tt, 39.7% at ss), so a wider sense device needs a start-up whose kick is sure to release first, checked with the sense device's Vgs near 0.4 V. The other route is to take the linear part's threshold drift out at vref_lo, which is where the rise comes from.
