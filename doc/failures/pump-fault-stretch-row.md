# Pump fault aimed at a row that gates nothing

**Seen:** in the clean-clone CI runs of 4d935fa and 7b508fb the fault `pump_hold_body_on_vss` ended
"the check judged nothing", and sign-off failed on it, although the pump bench run by hand on the
faulted copy read 43.6 to 49.9 mW against 0.7 mW.

**Cause:** the row `pump_bias_power` was written as a stretch row (printed, gating nothing) with a
goal beside it. A fault reruns only its row, and a stretch row has no verdict to turn from pass to
fail.

**Fix:** `pump_bias_power` is now a row of our own configuration that gates CI (0.18 to 0.22 mW
against 0.7 mW in the CI run of 7b508fb), and the goal beside it is gone. Checked with the fault's
own command line (`signoff run ... --only =spec --items=pump_bias_power`) on a clean copy (pass,
0.224 mW at ff) and on the faulted copy (fail, 43.6 to 49.9 mW).
