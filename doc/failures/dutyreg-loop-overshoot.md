# dutyreg: duty loop overshoot

With a 200 kohm, 0.2 pF output average (40 ns) and a 0.72 pF integrating capacitor, the closed loop at
800 MHz and tt overshot from a 36% start to 52.7% before settling at 50.0%. The averaging pole sat only
about four times above the loop's unity-gain frequency, and the loop gain doubles when the ring's swing
halves, so the margin would have been worse at small swing. The averaging resistor was halved (20 ns) and
the integrating capacitor raised to 1.15 pF. The same start then settled to within 1% of 50% in 360 ns
with no overshoot.
