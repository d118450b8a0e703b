Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the
plan, and again later from the plan alone. Each finding below is a failing case worked by hand. The table
gives its severity, what we changed, and the test or run that covers it now. A finding whose cover is not
built yet says so and stands in the pending list (``signoff/pending``) under the key in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - In fractional lock the frequency averaged over one reference cycle wanders by about 650 ppm rms at
       800 MHz and 1350 ppm at 400 MHz from quantisation alone, against the settle row's 100 ppm.
     - The settle figure is measured as the row reads, with modulator and dither running, and the
       modulator-free transient is printed beside it under its own name. Attempts to meet the row are
       recorded in order: filter and bandwidth, a pump DAC cancelling the accumulated error, quarter-period
       division.
     - ``model`` bench in sign-off: ``settle_us`` with the modulator and dither running at every corner, and
       ``settle_free_us`` beside it. The row is still missed after three recorded attempts
       (``doc/failures/model-settle.md``, ``coiquad:spec:settle``).
   * - R2
     - blocker
     - At an arbitrary word, quantisation leaves 51 to 215 ppm rms in a 16-cycle average, so a lock run fails
       about one time in three.
     - The lock benches run at N = 15 3/8 with dither off, whose sequence repeats every 16 cycles and sums to
       zero error over any 16.
     - ``tests/cases/test_mash.py`` (period 16 and zero error over every 16 cycles, Python reference and RTL);
       the loop bench runs that word, and its ten transistor cycles check every divider count against the
       modulator's sequence.
   * - R3
     - blocker
     - A beta-multiplier pump current leaves Icp·R1² following 1/µ over temperature, so phase margin drops to
       42° at ss and a step slips cycles at ff.
     - The pump's unit current is (vref_hi − vref_lo)/R with a resistor of the filter's family, and the loop
       is set for fc near 0.85 MHz.
     - Icp·R1 is printed by the pump deck at three corners (``benches/cp_tb.sp``). The ``model`` bench
       judges phase margin and jitter at tt, ss and ff with the logic's trim, the corner's filter and the
       measured pump curve (``phase_margin`` and ``jitter`` rows).
   * - R4
     - major
     - A band span of 1.3 at 1.2 spacing overlaps by only 7 to 8%, and a 10% step from a band edge forces a
       hop.
     - Bands span at least 1.45 with neighbours at most 1.18 apart (tightened from 1.2 by the second
       review's case 6).
     - ``vco`` bench: ``band_overlap`` row at every corner, with ``span_min`` and ``spacing_max`` printed.
       ``logic`` bench, case ``steps``: successive 10% steps up and down from the edge between two bands
       keep band, lock and the trimmed icp_code, and the step that leaves the band hops.
   * - R5
     - major
     - A railed vctrl at ff and −40 °C drives the ring past the divider's limit, the divider drops counts and
       the loop runs away.
     - The v2i current limit holds the ring at the top code below the divider's highest count frequency,
       and vforce parks vctrl at vref_lo on a calibration failure.
     - ``vco`` bench prints ``f_vlimit_mhz`` in the highest chosen band and the ``divider`` bench the
       least counting limit over every ratio from 5 to 20, both in sign-off, with the goal
       ``divider_margin_mhz``. Missed: 1150 MHz at ss against 1.2 times 1147 MHz
       (``coiquad:goals:divider_margin_mhz``). ``logic`` bench, cases ``calibration_failure`` and
       ``refused_word``: cal_fail with vctrl parked at vref_lo and the ring running, and refused words that
       move nothing.
   * - R6
     - major
     - An extracted ring runs at 0.45 to 0.8 of its bare schematic, so a top of 1.0 GHz at ss fails the
       range after extraction.
     - The top code reaches 1.8 GHz at ss on the bare schematic, and the band table is chosen after
       extraction.
     - ``vco`` bench prints ``f_top_bare_mhz`` at every corner. The extracted run waits for the drawn ring
       (``cell_ring_layout``).
   * - R7
     - major
     - The divider and retime on one phase add 15 to 25 fF, costing 2 to 3° of the 4° quadrature row.
     - Every buffer has a tap. Phase 0's tap clocks the divider and the three others drive dummy copies of
       its clock load.
     - ``vco`` bench and ``pll_core`` load each tap equally. ``phases`` bench: every tap carries the
       divider's clock-input load, and the ``quadrature`` row is judged on ten mismatch samples at tt.
   * - R8
     - major
     - Separate quadrature and duty benches with faults at every corner cost 230 to 390 CPU-minutes against
       150.
     - One phases bench does both rows, and the CPU budget is planned from the first transistor loop's
       measured cost.
     - The loop bench prints its CPU time, transistor count, time steps and cost per transistor-step; the
       README records them with the CI wall time. The whole transistor loop costs about an hour a corner, so
       the loop row uses the specification's two-run alternative. The ``phases`` bench runs 800, 600 and
       400 MHz a sample with the regulators carried over, 800 MHz settled by its own bound (about
       9 CPU-minutes a sample); with it CI is over the budget (``ci_cpu_budget``).
   * - R9
     - minor
     - An in-band 10% step pushes one window to 65 and the next to 63, so a drop-on-one-miss rule drops lock
       on about 40% of steps.
     - Lock holds while four windows total exactly 256 and none is off by more than one.
     - ``logic`` bench: every in-band step of case ``steps`` keeps lock, and case ``slip`` drops it and
       locks again.
   * - R10
     - minor
     - The jitter budget booked 18 ps for the modulator at 400 MHz, below the plan's own figure.
     - The budget books 24 ps.
     - ``model`` bench: each source's term at 405 and 795 MHz beside ``jitter_ps``, and a stretch row of our
       own on each budget line, worst of the two points. The plan's budget now books 18 ps for the
       modulator, which the model's term must meet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A constant frequency error below 1/64 (1.56%), such as a ring railed at 790 MHz for an 800 MHz target,
       never puts a 64-cycle window off by two, so the lock flag stays high while the loop slips.
     - While locked, the difference between fb_clk and ref_clk counts is accumulated across windows, and the
       flag drops when it reaches two.
     - ``logic`` bench, case ``constant_error``: a ring 1% short drops lock after 176 reference cycles. The
       planted fault ``logic_slip_not_accumulated`` takes each window alone and is caught there.
   * - 2
     - An even ring has a latched state, and with feedforward weaker than the main path it can latch from
       rest, so no band would count.
     - The ring is started from rest and from both latched states, with no oscillating initial condition.
     - ``vco`` bench: ``start_failures`` at every corner, lowest and highest chosen bands, every gap within
       1° of 90° after settling, as a goal of our own configuration (0 at tt, ss and ff in the CI run of
       commit 0987a27). The ring also carries a 0.5% wider main NMOS so that a matched netlist leaves its
       symmetric point after a supply ramp.
   * - 3
     - The window used by calibration (vref_lo to vref_hi from a supply ladder) moves with the supply, while
       the range rows were read over a fixed 0.5 to 1.2 V, so a row can pass while the IP misses 800 MHz
       at low supply.
     - Range and overlap are measured between the vref_lo and vref_hi that the bias block gives at each
       corner, and the band table is chosen over that span.
     - ``vco`` bench: the window comes from the bias block's operating point at the corner's supply.
   * - 4
     - fb_clk has no timing constraint, and runs at up to 180 MHz during calibration, so an RTL path of
       15 ns passes a 20 ns constraint and fails on silicon.
     - The shortest fb_clk period and the ratio's arrival window at the divider are stated (``spice/mmd.sp``)
       and become the flow's constraints.
     - ``flow/pll_ctrl.sdc`` holds the periods and the window (fb_clk 4.02 ns, ratio 3.26 ns after its
       edge). The flow that reads it is not built yet (``case_fb_clk_timing``).
   * - 5
     - An upward band hop leaves vctrl where it was, so the ring jumps about 20% above its old frequency,
       beyond the target and beyond 800 MHz, while the tile is still clocked.
     - Before an upward hop the loop settles at the target over the band ratio, then band and ratio change
       together.
     - ``logic`` bench, case ``upward_hop``: the frequency averaged per reference cycle peaks 0.15% over the
       target. ``hop`` bench at tt on transistors: no runt or missing pulse, but the first cycles run 7.8%
       fast while the switched head units charge the core (``coiquad:goals:spec.hop_peak_over_target``).
   * - 6
     - With 1.45 span and 1.2 spacing, some targets can hold neither +10% nor −10% in one band, and a small
       move that leaves the band has no rule.
     - Neighbouring bands are at most 1.18 apart, and any move whose target leaves the band takes a hop,
       whatever its size.
     - ``vco`` bench prints ``spacing_max``. ``logic`` bench, case ``steps``: a 10% step that leaves the band
       takes a hop.

Review of the first loop
------------------------

The first closed loop was reviewed after it had locked at tt and ss. The findings below were worked on the
netlists, the benches and their figures. The figures in the last column are from the block decks and bench
runs named there, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 28 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - blocker
     - The bare ring reached 1461 MHz at code 63 and vref_hi at ss, against the 1.8 GHz that the extraction
       loss needs.
     - Core PMOS of regular threshold at l=0.18, no start-up capacitors on the ring nodes, head units of
       6 µm and switches of 4 µm so the head drops 0.34 V at the top code at ss. A 0.5% wider main NMOS
       moves a matched ring off its symmetric point after a supply ramp, and costs 0.04° of quadrature.
     - ``vco`` bench: ``f_top_bare_mhz`` and ``f_top_loaded_mhz`` at every corner. The ring alone reached
       1952 to 1965 MHz at ss, but with v2i's drift repair its top current falls when hot and the CI run of
       180bc96 read 1782 MHz at ss, so this is open again (``ring_top_speed_ss``, again 1782 MHz in the CI
       run of a857971). Core PMOS at l=0.17 reached 1870 MHz at ss but cut the drift room to -5.82% at ff,
       and was not kept. Bands are chosen per corner over all 64 codes by the rule in ``coiquad/bands.py``
       (``tests/cases/test_bands.py``), which the band search will reuse.
   * - F2
     - major
     - The v2i current at a fixed vctrl followed the beta multiplier, so a band calibrated cold lost its
       target hot.
     - v2i's fixed part and its limit now copy a current made inside v2i, a weak-inversion NMOS's gate-source
       voltage across n-diffusion, which falls about 30% from -40 to 125 °C and cancels the faster ring's
       own rise at a fixed current. It has its own start-up, which needs no nbias.
     - ``drift`` deck (code 37, mid-window over -40 to 125 °C: ±1.7% at tt, ±2.5% at ss, ±1.2% at ff),
       ``v2i`` deck over temperature with a start from a supply ramp, and the ``vco`` bench's
       ``drift_room_min_pct`` at every corner. Open after three attempts: at ff the lowest band's bottom
       still rises 6.6% when hot, because the linear part gains current at vref_lo
       (``coiquad:goals:spec.vco_drift_room``).
   * - F3
     - major
     - A railed vctrl at ss ran the ring faster than the divider counted odd ratios (1.0 GHz), so the loop
       could run away.
     - The faster divider (modulus registers one clock up, buffered cell outputs) is back. Its first try
       counted 31 for 15 in the loop at tt, because every ratio and enable register came out of the
       operating point at rest with q high, which read as ratio 31. The registers now store the complement
       of their bit, so the same rest state reads as ratio 4, and at most the interval before the first
       fb_clk edge counts short (``doc/failures/mmd-faster-divider-loop-start.md``).
     - ``divider`` bench in sign-off with tested measurements (``tests/cases/test_divider.py``), including a
       start from registers forced to ratio 31; the goal ``divider_margin_mhz`` against 1.2 times
       ``vco.f_vlimit_mhz``; the loop bench's counts on transistors from the loop's own operating point.
   * - F4
     - major
     - The pump's source nodes kicked its bias lines, so its charge per unit phase error was not Icp, and
       the trim did not know it.
     - 17 pF of gate capacitance on each pump bias line, UP switches twice as wide with drivers to match,
       and small capacitors that even out the DN source nodes.
     - Pump deck: incremental gain around the lock offset at each corner (1.006 tt, 0.874 ss, 1.072 ff);
       the loop bench's trim divides by it (``coiquad/pump.py``, ``tests/cases/test_pump.py``). Open: the
       step at ff above the offset (``plan_pump_gain``). The loop bench measured 0.92, 0.72 and 0.69 at
       tt, ss and ff after the pfd's UP drivers were sized for the wider switches.
   * - F5
     - major
     - The ring's odd mode decayed slowly, and at code 14 it never settled (66° and 115° at tt).
     - Feedforward ratio 0.8 and a higher core supply in the lowest band, from the regular-threshold PMOS.
     - ``ring`` deck: ``decay_ns`` after a latched start in the lowest band (3.5 ns at tt). ``vco`` bench:
       starts judged to 1° after settling (``start_gap_error_max_deg``). ``phases`` bench: gaps after
       settling under mismatch at 800 MHz (``quadrature``) and 400 MHz (``quad_error_400_deg``), with the
       change between the halves of the measured window printed.
   * - A1
     - major
     - The ten transistor cycles found their phase with the pump on, never printed their first error, and
       passed any correction of the right sign, however small.
     - Phase found with the pump off, first errors printed, an early and a late case, each correction held
       to 0.5 to 2 times the charge expected from Icp, the errors and the filter's capacitance. The free part
       and the cycles are one run, paused at the second feedback edge after release; the run predicts the
       next edge from the ring's period and fails if it misses by more than 250 ps.
     - ``loop`` bench goals ``loop_correction_ratio`` and ``loop_late_correction_ratio``
       (``tests/cases/test_loop_bench.py``, with a known-answer deck for the paused plan): 0.79 / 0.87 at tt,
       0.68 / 0.66 at ss and 0.78 / 1.04 at ff, plan missed by 2, 5 and 69 ps, in the CI run of a857971.
   * - A2
     - major
     - Divider counts were aligned with the modulator by search, so one wrong interval could pass, and the
       number counted was not gated.
     - Alignment by the divider's reset latency, and at least six intervals.
     - ``tests/cases/test_mash.py``; goal ``loop_intervals_counted``.
   * - A3
     - major
     - The vco bench's frequency, its window parse, ``vctrl_for_target`` and the pump code had no test with
       a known answer.
     - Known-answer tests, hand-worked where a formula is checked.
     - ``tests/cases/test_vco_bench.py``, ``test_vco_sweep.py``, ``test_loop_bench.py``.
   * - A4
     - minor
     - The documents claimed more than the runs showed and named no commit or log.
     - The README and datasheet name the run, commit and log of each table and say what each run showed.
     - README results and datasheet.

Review of the repairs
---------------------

The repaired loop was reviewed again, with a budget of jitter by source estimated from the blocks as built.
These findings are covered by the ``model`` bench, which measures every block at its corner and runs the
phase-domain model on them.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - blocker
     - v2i's reference chain is copied into the head current with its flicker noise, about 700 nV/√Hz at
       10 kHz referred to vctrl, which alone gives about 46 ps through the loop against the 12 ps that the
       plan books for v2i and bias.
     - The fixed part copies a reference of its own through a 6 MΩ and 12 pF filter, the converter runs at
       four times its old current, and the ring's head units and v2i's diode units are w=3 l=2 for less gm
       per current (``doc/failures/v2i-reference-noise.md``). Referred to vctrl the noise at 10 kHz fell
       from about 700 to 120 nV/√Hz.
     - ``model`` bench: ``jitter_v2i_worst_ps`` against 12 ps as a row of our own (11.7, 14.2 and 9.4 ps at
       tt, ss and ff at 405 MHz from ``make phase-noise`` on commit 5594c21), and the v2i deck's noise at
       10 kHz and 1 MHz. Open at ss (``coiquad:goals:spec.jitter_v2i``).
   * - G2
     - major
     - The pump's charge per cycle is not linear over the ±5 ns that the modulator moves the pfd's lag, so
       the modulator's noise folds into the loop's band.
     - The charge is measured against lag over ±5 ns (``coiquad/pump.py``) and the model uses that curve.
       The pump is now current-steered, with every unit running all the time and a follower holding the
       dummy node at out, which cut the departure from a straight line from 128 to 143 ps to 21 to 38 ps
       and the tail from 5 to 10 fC to under 0.1 fC (``doc/failures/cp-swing-nonlinearity.md``).
     - ``model`` bench: ``jitter_folding_worst_ps`` against 8 ps as a row of our own (2.6, 3.8 and 0.9 ps at
       tt, ss and ff from ``make phase-noise`` on commit 5594c21).
   * - G3
     - major
     - The loop bench trimmed the pump from the local Kvco at the lock point and the corner's measured pump
       gain, which the logic never has, so the margin over corners was not the margin of the product.
     - The model trims exactly as the logic will (``model/trim.py``): the band's counts of fb_clk at vref_lo
       and vref_hi over 256 reference cycles, and one pump constant (425) for every corner.
     - ``model`` bench: ``pm_min_deg`` over every band, ratio 8 to 16 and the window at each corner
       (``phase_margin`` row). The fault ``lpf_zero_resistor_half`` is planted against the ``filter``
       bench's ``filter_margin`` row, the same cases with the filter simulated at the corner and the rest
       of the loop from the corner's committed parameter set, made on 97684b8 (41.5, 45.8 and 36.7 deg with the fault,
       against 57.2, 55.5 and 55.6 without, in about 1.4 CPU s a corner). The loop
       bench trims its pump by the same rule and prints the two counts.
   * - G4
     - major
     - The ring's top speed for extraction was set on the bare ring, while the buffers' load does not slow
       with extraction, so the loaded top can miss 800 MHz once drawn.
     - The target is the loaded top at ss. The buffers' coupling capacitor has its bottom plate on the gate
       side, and their bias resistors are segmented so that the gate sees only the near segment. Their
       first stage was then doubled for matching, which took the loaded top back to 0.717 of the bare one.
     - ``vco`` bench: ``top_loaded_over_bare`` at every corner. Open after three recorded attempts
       (``loaded_top_ratio_ss``); the drawn ring and its own row wait (``ring_top_speed_ss``,
       ``cell_ring_layout``).
   * - G5
     - major
     - The modulator's ripple on vctrl, about ±2000 ppm in the settling run, keeps the settle row out of
       reach unless the modulator's error is cancelled.
     - The settle row is judged with the modulator and dither running, and the three attempts (filter and
       bandwidth, a cancelling pump DAC, quarter-period division) are run in the model and recorded
       (``doc/failures/model-settle.md``).
     - ``model`` bench: ``settle_us`` and its attempts. Open (``coiquad:spec:settle``).

Review of the model and the transistor benches
----------------------------------------------

The model with device noise and the phases and integer benches were reviewed after they landed. These
findings are covered by the ``model`` and ``logic`` benches, which both take the control logic's numbers
from ``coiquad/control.py``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - major
     - The margin cases trimmed the pump afresh for every integer ratio, while an in-band move kept the code
       of the ratio it started from. Six 10% steps down a band leave 1.9 times the gain and 49° of margin.
     - The logic rewrites icp_code whenever nint changes, in-band moves included, in the same reference
       cycle as the new word.
     - ``model`` bench: ``pm_min_deg`` over every word of 10% moves walked across each band with the code
       of its nint (709 to 731 cases a corner). ``logic`` bench: icp_code against the rule after every
       move and in the cycle a hop changes band.
   * - H2
     - major
     - A bare 10% step peaks at 18 to 19 ns of the pfd's 20 ns, so at the lowest crossover with the
       modulator on top it slips.
     - Every move is walked, a 256th of the word every 8 reference cycles. A walk of 1 to 2 µs still
       peaked at 10.9 to 12.6 ns, so a 10% move takes 4 µs (``plan_slew_time``).
     - ``model`` bench: ``settle_fc_min_peak_phase_ns`` and ``settle_fc_min_slips`` at each corner's lowest
       crossover, with the settle time counted from the register write. ``logic`` bench: the peak phase
       error of every in-band step (``step_peak_phase_error_ns``).
   * - H3
     - major
     - The pump constant 425 was chosen for the source-switched pump's gain of 0.69 to 0.92, so the
       current-steered pump's crossover sat 10 to 15% high.
     - The constant is 352, the value whose least margin over the three corners' parameter sets is largest.
       The RTL package, the model and the loop bench all read it from ``coiquad/control.py``.
     - ``model`` bench: ``pm_min_deg`` and the crossover span. ``make rtl`` fails when the generated
       package differs from ``coiquad/control.py``.
   * - H4
     - blocker
     - CI spent 287 CPU-minutes on 8 cores, more than a machine of 2 cores can run in 120 minutes, before
       the logic, flow and extracted ring were added.
     - The vco bench's tuning decks are counted in ring periods and sized from the points known, the
       phases bench runs one transient a frequency, the loop's settling run is shorter, and the pump hold
       fault is judged on a bench of the pump and bias alone. The filter fault is judged on a filter bench
       of its own, the loop's cold transistor run starts from its presets at a finer step, and the tuning
       decks take their kick level from decks already run. The phases run steps at exactly its own
       step, the latched start decks stop once settled, and the block decks end after their last judged
       event.
     - Each bench prints its CPU seconds and ``.ci/run`` its wall and CPU time. The fresh-clone CI
       run of 42f74fb spent 259.7 CPU-minutes and 3023 s, over the budget again once the phases bench
       settled 800 MHz before reading it (``ci_cpu_budget``); the host's speed moves the figure by up to
       20% between runs.
   * - H5
     - major
     - The ring's noise term moved between runs of the same circuits and was the largest term at ff.
     - Not built yet: a convergence figure of the charge kicks and a check against a transient with seeded
       noise (``review_H5``).
     - ``model`` bench: ``jitter_ring_worst_ps`` (26.3 ps at ff in the CI run of 4d935fa).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - major
     - Settled and timed on a fine step, one mismatch sample's quadrature error was 4.98°.
     - The bench reads 800 MHz settled at 1/128 of the period; ring and buffer front end doubled.
     - ``phases``: ``quadrature_settled``, ``duty_settled``.
