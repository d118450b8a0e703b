# bias: nbias unit current spread with temperature and process

With an xhigh_po resistor in the beta multiplier the nbias unit current ran from 3.20 µA (ss, -40 °C) to 8.95 µA (ff, 125 °C), outside the 4 to 6 µA for which v2i, dutyreg and the window buffers are sized. In ngspice the kit's xhigh_po reads 18.18 kohm at -40 °C and 18.14 kohm at 125 °C (l = 2.5 µm), so the loop's own rise with temperature (about 1.7 times over the range) went straight into nbias, and the resistor's ±15% process spread added to the NMOS spread.

The resistor is now 48 µm of n-diffusion (`res_generic_nd`, w = 0.42 µm) in series with 4 µm of `res_high_po_0p35`. The diffusion rises about 26% from -40 to 125 °C and spreads only ±10% with process. We kept part of the rise on purpose, since the ring slows when hot and v2i needs a slightly rising unit to hold the band (see the v2i drift note).

| process | before, µA (-40 / 27 / 125 °C) | after, µA (-40 / 27 / 125 °C) |
|---|---|---|
| ss, 1.71 V | 3.20 / 4.02 / 5.38 | 4.28 / 4.84 / 5.43 |
| tt, 1.80 V | 3.97 / 5.00 / 6.76 | 4.50 / 5.05 / 5.64 |
| ff, 1.89 V | 5.11 / 6.51 / 8.95 | 4.74 / 5.30 / 5.90 |

These are the drift deck's readings of a unit copy with its drain at 0.9 V.
