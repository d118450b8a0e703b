# bias: V/R reference oscillated with both resistor ends regulated

The first pump reference forced vref_hi on the top of a 112 kohm resistor with a PMOS source and vref_lo on its bottom with an NMOS sink, each through its own amplifier.
In the start-up transient at tt, ref_top swung between 0.95 and 1.27 V and the pump unit current between 0.35 and 0.43 uA with a period near 10 us, long after the supply had settled.
Both sources are current sources, so the common level of the resistor has no DC path of its own and the two amplifiers integrate the same error, which puts two integrators in one loop.
We now ground the bottom of the resistor and force vref_hi across twelve R1 segments (192 kohm) with the single amplifier, then copy the PMOS current into a diode-connected NMOS stack to make ncp.
The unit current is still a supply ratio over R1's resistor (vdd times 12/18 over 12 R1), so Icp times R1 is vdd/288 a code, as before. The ramped copy in bias_tb now reaches the operating point, with nbias at 90% about 7 us into a 10 us supply ramp, at tt, ss and ff.
