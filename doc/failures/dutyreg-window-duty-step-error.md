# dutyreg: settling measure locked to the time step

The first dutyreg_tb found the settling time from the duty of 16-cycle windows, integrating a thresholded
copy of the output (1 above vdd/2, else 0). With the step capped at 1/40 of a period, a settled 800 MHz
output read 52.5% for nine windows and then 50.4%, and at 400 MHz the windows wandered between 47.4%
and 50.3%, so the printed settling times (440 ns and 920 ns at tt) were set by the measurement. In a
periodic steady state the solver's steps fall at the same place in every cycle, so the error of up to
a step at each edge adds up instead of averaging out. The windows now use the mean output voltage, which
is what the regulator holds and which integrates accurately, and the duty at 1 us still comes from the
interpolated crossings of one cycle.
