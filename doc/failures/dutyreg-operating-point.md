# dutyreg: closed-loop deck lost its operating point

The first closed-loop deck held vadj at 1.6 V with `.ic` for the 400 MHz run. Gmin and source stepping
both failed, ngspice fell back to a transient operating point and dropped the `.ic`, so the run started
from vadj = 0.83 V instead of a skewed value and still passed. Without any `.ic` the operating point
failed as well, because at DC the regulator closes a high-gain loop through the static buffer chain, and
the tap's TSPC flip-flops add latches of their own. The deck now holds vadj at 0.3 V, which converges, and
reaches the high skew with a 10 ns, 150 uA charge kick into vadj. It prints vadj 12 ns into the run so that
a lost start shows in the log.
