# loop bench: the pump's bias started from a second solution at ff

With the logic's gain trim in the loop bench (band 27, icp_code 19 at ff), the transistor run at ff gave an early correction ratio of 0.41 against the goal's 0.5 to 2, with 0.79 for the late one. The same figure had read 0.40 in an earlier clean-clone CI run with a quieter v2i (icp_code 20), and 0.78 in the run of a857971 with the v2i in `spice/`, so the miss followed neither the v2i nor the code.

## Cause

The pump delivered about 60% of the charge that the pump deck gives for the same lags, code and output voltage at ff. In the lock run (schematic, ff, -40 °C) ncp sat at 0.742 V and pcp at 1.105 V, where the bias block alone and the pump deck hold them at 0.798 and 1.030 V. Both lines carry 17 pF of unit gates and are driven by sub-microamp branches, so in the 180 ns run they moved only about 6 mV towards their own values.

The wrong values came from the operating point that the transistor decks start from (`core_state` in `benches/loop.py`). It is solved at 27 °C with the presets held and followed to the corner's temperature by a `dc temp` sweep in 6.7 °C steps. At ff the points from -19.9 °C down failed gmin and source stepping, and ngspice fell back to its 150 ns transient operating point, which is not a DC solution. From that point on ncp sat near 0.71 to 0.74 V and pcp near 1.11 to 1.13 V, against 0.790 and 1.059 V at -13.2 °C. The same sweep of the bias block alone is smooth (ncp 0.780 to 0.798 V from 27 to -40 °C), and the lock run's drift shows that the state is not an equilibrium at -40 °C. Which points fall back depends on the whole netlist and on ngspice's compatibility mode, so the miss came and went with changes elsewhere, as with the quieter v2i and with the current-steered pump (doc/failures/cp-swing-nonlinearity.md, where the same fallback at ss carried nbias at 1.08 V and ran the ring more than twice too fast).

## Fix

Away from 27 °C the sweep's end is now solved once more by an operating point at the corner's temperature, with the presets still held and the sweep's voltages given as `.nodeset`, so that the divider's registers keep the rest state that the sweep carried. At ff it converges by source stepping in about 50 CPU seconds to ncp 0.798 V and pcp 1.030 V, the bias block's own values. That operating point has no transient fallback, so if it fails the bench fails. The start is then checked against the bias block solved alone at the corner: vref_lo, vref_hi, nbias, pcp and ncp must each lie within 5 mV, or the bench stops and names the line. At tt no sweep is run and only the check is added.

## Checked

Loop bench, schematic, icp_code from the logic's trim (19 at ff, 22 at ss), runs outside CI:

| start of the transistor decks | ss | ff |
|---|---|---|
| sweep's end: ncp, pcp (V) | 0.773, 0.951 | 0.742, 1.105 |
| operating point at the corner's temperature: ncp, pcp (V) | 0.773, 0.951 | 0.798, 1.030 |
| early / late correction ratio with the sweep's end | 0.71 / 0.66 | 0.41 / 0.79 |
| early / late correction ratio with the operating point | 0.71 / 0.66 | 0.78 / 1.05 |
| core_state CPU s (sweep and operating point) | 116 | 573 |

At ss the sweep had stayed on the right solution, so nothing moved there. At ff the bias is now right and both ratios are back near those of the run of a857971 (0.78 / 1.04). The extra operating point costs about 50 CPU seconds at ss and ff.
