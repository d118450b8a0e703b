# ring noise: the linearity check read the double kick against a steep interpolation

In the clean-clone CI run of commit 7138b0a the model bench stopped at ff with "2 times the kick moved the phase 2.445 times as far" in the ring's noise run at 795 MHz (band 26, vctrl 1.055 V). The kicked run's shifts, read again from that run's data, show why. The kick of twice the charge was planned at phase 0.0 but came last among the p0 kicks, and the schedule had slipped by 0.027 of a cycle by then, so it landed at 0.029. The single kicks there read 0.040 rad at phase 0.002 and 0.015 rad at 0.075, on the steep side of the ISF's peak, and the linear interpolation between them gave 0.031 rad, where the double kick moved 0.075 rad. A quadratic through the three nearest samples still read 7% off, so the check's comparison, not the ring, had failed. The buffers' new self-bias network (`outbuf-gate-recovery.md`) had moved the peak of the ISF at ff.

The double kick now follows the first single kick at once, at the same planned phase, so the two land within a slot's slip of each other and the check compares like with like. Its 5% tolerance is unchanged. `signoff sim signoff/coiquad.toml model --corner C` on the commit of this change ran at tt, ss and ff; its figures are in the README.
