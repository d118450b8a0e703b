# coiquad

coiquad is a fractional-N clock synthesiser IP for SKY130. It multiplies a 50 MHz reference to 400 to
800 MHz, gives four outputs 90° apart, and lets a compute tile step its clock while the clock keeps running.
A third-order MASH 1-1-1 modulator drives a multi-modulus divider of TSPC 2/3 cells. The oscillator is a
four-stage ring of static inverters with feedforward inverters between opposite nodes for quadrature, tuned by
steering its whole core current through a PMOS head source with 63 binary-weighted units. Every analog block
is a hand-written SPICE subcircuit on the kit's devices. The control logic `pll_ctrl` (synthesisable
SystemVerilog) starts the synthesiser, calibrates its bands, trims the pump for the band and ratio, reports
lock and walks or hops the frequency while the clock runs.

```
 ref_clk ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► v2i ──pbias──► ring ──4 phases──► outbuf ×4 ──► clk_out[3:0]
              ▲              ▲               ▲                    ▲                   │   ▲
              │          icp_code       vforce (cal)         band_code          tap ×4│  dutyreg ×4
              └── fb_clk ◄── retime ◄── mmd (tspc23 ×4) ◄──── tap of phase 0 ◄────────┘
                                 ▲
   ratio[4:0], band_code, icp_code, cp_en, force_lo/hi from pll_ctrl (RTL: sequencer, band search,
   gain trim, lock detector, slewed moves and hops, registers, MASH 1-1-1 on fb_clk)
 bias (beta multiplier, window ladder, V/R pump reference) feeds v2i, dutyreg and cp
```

## Results

Every figure here is from the schematic (junction areas and estimated wire loads, nothing drawn or
extracted yet). Unless a row says otherwise it comes from one run: `.ci/run` on a fresh clone of commit
42f74fb with an empty HOME, whose `signoff run signoff/coiquad.toml` ran every bench at its corners side by
side on 8 cores and ended in SIGNOFF OPEN, every failed item being on the pending list. The figures are those
the benches printed (`build/signoff/coiquad/spec/BENCH/CORNER/command.log`).

| row of the specification | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low (lowest chosen band, bottom) | at most 400 MHz | 376.4 | 377.3 | 378.3 | vco bench |
| range_high (highest chosen band, top) | at least 800 MHz | 1004.3 | 924.4 | 996.7 | vco bench |
| band_overlap (least, adjacent bands) | at least 10 % | 99.9 | 91.1 | 99.7 | vco bench |
| quadrature, worst of ten mismatch samples at 800 MHz (deg) | at most 4 | 3.43 | | | phases bench, regulators settled by its bound, edges timed at 1/128 of the period |
| duty, worst of ten samples, four outputs, 400, 600 and 800 MHz | at most 3 % | 1.24 | | | phases bench; 800 MHz settled, 600 and 400 MHz with the regulators still moving (`phases_regulator_settling`) |
| duty_settled (own row), worst of ten samples at 800 MHz, regulators settled | at most 3 % | 1.15 | | | phases bench |
| power, every analog block in lock at 800 MHz, loaded outputs | at most 25 mW, tt | 4.76 | | | integer bench |
| ref_spur at 800 MHz (schematic; the row is on the extracted ring) | at most -35 dBc, ss | | -75.3 | | integer bench, record not resolved, pending |
| jitter, 10 kHz to 25 MHz, worst fractional point (ps rms, estimate from device noise) | at most 40 | 25.2 | 26.4 | 30.6 | model bench |
| phase_margin, least over bands, Nint 8 to 16, the window and the words of walked moves, logic's trim (deg) | at least 50 | 56.9 | 55.3 | 55.6 | model bench |
| filter_margin (own row), the margin cases with the filter simulated at the corner, the rest from the committed parameter set of 97684b8 (deg) | at least 50 | 57.2 | 55.5 | 55.6 | filter bench, model on committed curves (`filter_bench_parameter_set`) |
| pump_bias_power (own row), cp and bias, en high at code 63 or en low (mW) | at most 0.7 | 0.20 | 0.18 | 0.22 | pump bench |
| settle, 10% move counted from the register write, modulator and dither running (us) | at most 5 | 10, not settled | 10, not settled | 10, not settled | model bench, missed |
| model_agreement, largest difference per cycle over the peak phase error | at most 20 % | 2.9 | 7.8 | 2.8 | loop bench, settling run against the model |
| lock_typical (16-cycle error at N = 15 3/8) | at most 100 ppm, tt | -45.6 | | | loop bench, settling run |
| lock_corners | at most 100 ppm | -45.6 | -25.5 | -2.5 | loop bench, settling run |
| logic_bench, failed checks of the logic bench | 0 | 0 | | | logic bench |
| logic_reset, outputs unknown 8 cycles after reset | 0 | 0 | | | reset bench |
| logic route and slack rows | | | | | flow not built yet, listed in `signoff/pending` |

The phases bench reads 800 MHz only once every duty regulator has settled by its own bound (vadj moving
at most 10 mV/us between the halves of a 12-cycle window, or the bench fails), stepping at 1/32.5 of the
sample's own period, and then times the edges over 8 cycles at 1/128 of the period. In this run every
sample settled within its first block of 253 cycles, and the worst read 3.43 degrees (sample 2). Stepped at
the plan's step instead, the settled figures of the same samples differed by up to 0.22 degree
(`doc/failures/phases-bench-cost.md`). The ring and the buffers' front end are twice the first cut's width
for this row: with the first cut the worst settled sample read 4.98 degrees
(`doc/failures/phases-quadrature-settled.md`). 600 and 400 MHz are still read 16 cycles after their starts,
with the regulators moving (`phases_regulator_settling`); sample 2 reads 5.30 degrees at 400 MHz there.

The spur row is judged at ss on the drawn and extracted ring, which is not built yet. On the schematic the
integer bench read -75.3 dBc at ss, but its seven measured reference cycles were still 738 ppm off lock there
(467 ppm at tt, where it read -53.9 dBc against a floor of -51.3 dBc), so the record does not yet resolve a
spur near -50 dBc (`integer_record_settling`). The pfd holds UP and DN low while cp_en is low: cp_en gates
the first driver of each output line, and the integer and loop benches solve pll_core's operating point with
it at tt and ss (`doc/failures/pfd-disabled-drain.md`, attempt 3).

Three faults are planted, each a patch applied to a copy, and each is caught in about a minute: the filter's
zero resistor at half its length, caught by the filter bench's own margin row (41.5, 45.8 and 36.7 degrees);
a pump hold capacitor with its body on vss (about 45 mW more), caught by the pump bench's own row
(`pump_bias_power`); and a lock detector that takes each window alone, caught by the logic bench's constant 1%
error. The jitter stretch row (32 ps) holds at every corner (30.6 ps at ff). The modulator term at ff, the
v2i term at tt and ss, and the ring and pump-and-filter terms at every corner miss their budget lines
(listed in `signoff/pending`).

The bands are chosen at each corner by one rule over all 64 codes (`coiquad/bands.py`, also described in
`doc/datasheet.md`), between the vref_lo and vref_hi that the bias block gives at that corner.

The loop rows use the specification's two-run alternative, because the whole loop on transistors took
82 CPU-minutes for 3 us at tt and had not settled by then. The settling run has the bias, PFD, pump, filter,
vforce and the v2i input on transistors, with the modulator RTL in d_cosim, and an oscillator and divider
that are behavioural, fitted to the chosen band's tuning points measured on the transistor oscillator at that
corner. The pump is trimmed as the logic will trim it, from the band's two counts at the window's ends and
one pump constant. The phase-domain model runs the same start and is compared with the settling run cycle by
cycle, using the pump's charge curve measured with its output at the lock point. The second run has
`pll_core` on transistors alone, started from an operating point solved with the presets held, followed
from 27 °C to the corner's temperature and solved once more there, and checked against the bias block's own
operating point (`doc/failures/loop-core-state-pump-bias.md`). It starts with the pump off and the
reference low, pauses at the second feedback edge after the modulator's release and predicts the next one
from the ring's period; one reference edge then clears the PFD with the pump still off, the pump is enabled,
a second reference edge meets the predicted feedback edge, and four come with fb_clk 2 ns early and three
with it 2 ns late. Both runs use a relative tolerance of 2e-3.

| figure of our own (goal) | bound | tt | ss | ff | run |
|---|---|---|---|---|---|
| start failures: rest and both latched states, lowest and highest chosen band, every gap within 1° of 90° after settling | 0 | 0 | 0 | 0 | vco bench |
| worst gap after a start (degrees from 90), judged from the first settled block | | 0.26 | 0.28 | 0.25 | vco bench |
| divider counts against the modulator, transistor run | 0 errors of at least 6 | 0 of 7 | 0 of 7 | 0 of 7 | loop bench, transistor run |
| filter change over the expected pump charge, early / late fb_clk | 0.5 to 2 | 1.00 / 0.88 | 1.03 / 0.73 | 0.98 / 0.90 | loop bench, transistor run |
| divider errors at 800 MHz, every ratio 5 to 20 in modulator steps | 0 | 0 | 0 | 0 | divider bench |
| least counting limit over the corners less 1.2 times the greatest v2i limit | at least 0 | | | 2300 − 1.2 × 1123.4 = 951.9 | divider and vco benches |
| least room left for a target at the other end of −40 to 125 °C | at least 0 | 3.42 % | 3.29 % | 3.28 % | vco bench |
| jitter term at 405 MHz: modulator (ps) | at most 18 | 15.5 | 12.5 | 20.4 | model bench |
| jitter term: pump folding, worst of 405 and 795 MHz (ps) | at most 8 | 2.6 | 2.8 | 2.4 | model bench |
| jitter term at 405 MHz: v2i and bias (ps) | at most 12 | 12.5 | 15.6 | 9.7 | model bench |
| jitter term at 405 MHz: ring (ps) | at most 9 | 12.0 | 12.2 | 19.2 | model bench |
| jitter term at 405 MHz: filter resistors and pump current in power sum (ps) | at most 5 | 9.5 | 11.9 | 7.3 | model bench |

Other figures of the same run:

| figure | tt | ss | ff |
|---|---|---|---|
| window vref_lo / vref_hi from the bias block (V) | 0.504 / 1.198 | 0.481 / 1.137 | 0.528 / 1.258 |
| chosen band codes | 29, 34 | 33, 38 | 23, 27 |
| least band span, largest band spacing | 2.299, 1.161 | 2.142, 1.144 | 2.286, 1.145 |
| Kvco/f over the chosen bands and window (1/V) | 0.97 to 1.44 | 0.91 to 1.44 | 0.93 to 1.34 |
| top code at vref_hi, bare / loaded by the buffers (MHz) | 2129.7 / 1621.0 | 1729.4 / 1324.4 | 2631.0 / 1991.0 |
| loaded top over bare top (design review G4 asks 0.8 at ss) | 0.761 | 0.766 | 0.757 |
| highest chosen band with vctrl at vdd (MHz) | 1123.4 | 1022.6 | 1095.9 |
| divider: highest frequency at which every ratio 5 to 20 counts right (MHz, 100 MHz steps) | 3000 | 2300 | 3600 |
| band chosen for 768.75 MHz, icp_code from the logic's trim, pump gain around its lock offset | 34, 15, 1.03 | 38, 17, 0.94 | 27, 15, 1.04 |
| Kvco of that band at lock (MHz/V) | 887 | 761 | 837 |
| settling run: within 100 ppm after (us) | 1.89 | 0.87 | 1.32 |
| quadrature error at 400 MHz, worst of ten samples, regulators still moving (deg) | 5.30 | | |

The phases bench's per-sample figures of this run and the power by block are in `doc/datasheet.md`. The tuning curves at tt are in `doc/vco_tuning.png` and the settling run at tt in `doc/lock_tt.png`, both
from runs of the benches at tt on commit 0987a27 outside CI. They show the first loop's v2i, pump and divider
and have not been redrawn since. The oscillator's drift with temperature at a fixed vctrl is in
`doc/runs/drift.txt`, from the earlier v2i.

### Simulation cost

CPU seconds as each bench printed them in the fresh-clone CI run of 42f74fb, with up to eight bench jobs
sharing 8 cores, so each is slower than on an idle machine.

| run | tt | ss | ff |
|---|---|---|---|
| vco bench | 716 | 582 | 917 |
| model bench (sum of its parts) | 643 | 570 | 757 |
| divider bench | 152 | 107 | 179 |
| loop bench, whole | 897 | 849 | 1349 |
| loop bench, transistor run | 423 | 381 | 717 |
| integer bench | 637 | 529 | |
| phases bench, each of ten samples (5351 in all) | 518 to 559 | | |
| pump bench | 1 | 7 | 7 |
| filter bench | 2 | 2 | 2 |
| hop bench | 297 | | |
| logic bench (no corner) | 88 | | |
| reset bench (no corner) | under 1 | | |

The whole run took 3023 s of wall time and 259.7 CPU-minutes, over the 240 that two cores can run in
120 minutes (`ci_cpu_budget` in `signoff/pending`), against 206.8 in the fresh-clone run of e198ccd. Most of
the rise is the phases bench, 5351 CPU s against 2717: it now reads 800 MHz only after its regulators have
settled, 253 cycles of the ring a sample against 150 ns before, and then times the edges on a fine step. The
rest is the ring and the buffers' front end at twice their width, which takes more Newton iterations in
every deck that holds them: the loop bench's transistor run cost 423, 381 and 717 CPU s against 349, 313 and
493, and the hop bench 297 against 151. The phases bench's preset start near the running state and its
step at 1/32.5 of each sample's own period brought its 800 MHz run from 280 to 664 cycles a sample down to
253 (`doc/failures/phases-bench-cost.md`). The host's speed moves these figures too: the same settling deck
of one phases sample cost 4.7 and 5.6 ms a Newton iteration in two fresh-clone runs a few hours apart, and
two earlier fresh-clone runs of the same decks (e198ccd and c61969f) read 206.8 and 170.9 CPU-minutes. A
fresh-clone run of 2c34b5f, which changes only text after 42f74fb, gave every figure the same and spent
317.2 CPU-minutes and 3557 s, the phases bench 6553 CPU s of them: on a host that slow this work does not
end within 120 minutes on two cores. Nothing is left under 240 for the
drawn ring, whose parasitics slow every deck that holds the ring, or for the logic's flow.

The loop bench at ff (about 22 CPU-minutes) is over the 700 CPU s a corner aimed at (`loop_bench_cost`),
because every tolerance or step tried there moved the ring or its correction ratios
(`doc/failures/loop-bench-cost.md`).

### Phase-domain model

The model (`model/`, NumPy and SciPy) and its bench (`benches/model_bench.py`) judge the jitter, settle and
phase-margin rows in sign-off. The bench measures every block at its corner and runs the model on them:
bands and tuning points, filter elements, the pump's charge against lag over ±5 ns, the retime delay, noise
from `.noise` of v2i with the ring's head, of the pump and of the filter, and the ring's phase noise from
charge kicks and `.noise` at 32 points of its cycle. The pump is trimmed exactly as the logic will trim it,
from the band's two counts at vref_lo and vref_hi and one pump constant for every corner. Random jitter here
is an estimate from simulated sensitivities and device noise. The reference's phase noise is an assumption
(0.12 ps) and its term is shown apart. The divider, retime, pfd and output buffers are not in the jitter
yet (`model_unmodelled_noise`).

The table above gives the CI run's figures. `make phase-noise CORNER=...` runs the bench alone and draws the
phase noise by source. Its last runs, on commit 5594c21 outside signoff, are in `doc/runs/model_*.txt` with
their plot at ff, the worst corner, in `doc/phase_noise_ff.png`; they predate the ring and the buffers' front
end at twice their width, and have not been made again since. The settle row needs the
modulator's error cancelled, and its three attempts are in `doc/failures/model-settle.md`.

## Running it

Two commands set everything up on a fresh machine of this project's kind and run the work:

```
make loop      # set-up, then the closed loop at the typical corner (CORNER=ss or ff for the others)
make test      # set-up, the project's own tests, every block deck, then signoff run on signoff/coiquad.toml
```

`make loop` shows the loop bench's progress as it goes (band rule, pump charge curve, settling run with the model beside it, transistor
run, about 16 CPU-minutes at tt) and ends with a summary: the rows that held, and the rows that are not built or
not met yet with their reasons from `signoff/pending`. It fails only when a row misses and is not listed
there. `make vco` does the same for the vco bench, and `make logic` for the logic bench (`pll_ctrl` in Icarus
under cocotb, around the model with the committed parameter sets of `tests/cases/logic/`, about 2 CPU-minutes).

`make setup` alone installs the Python packages of `requirements.txt` and checks for the tools below.
`.ci/run` installs the Debian packages it needs and then runs `make test`.

The tools come with the machine image: ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`), Icarus
Verilog, Tcl, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run`
judges every row of the specification from the benches' figures at the tt, ss and ff corners. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is in
`signoff/pending`, which `make test` prints at the end.

Other targets: one per block deck (`make ring`, `make cp`, `make drift`, ... at `CORNER`), `make vco`, `make divider`,
`make mash-cosim`, `make phases-temperature` (the phases bench on three mismatch samples at -40 and 125 °C, tt process), `make dev-loop` (the behavioural development loop, outside every row) and `make loop-full`
(the whole loop on transistors from preset to lock, about an hour a corner).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file; `oscillator.sp`, `mmd.sp` and `pll_core.sp` are the parents |
| `rtl/` | `pll_ctrl` and its modules, one a file, and the package generated from `coiquad/control.py` by `rtl/gen_pkg.py` |
| `flow/` | the logic's clocks and port timing (`pll_ctrl.sdc`) for the flow |
| `benches/` | block decks (`*_tb.sp`), the `vco`, `model`, `loop`, `divider`, `phases`, `integer`, `pump` and `hop` bench drivers, the logic bench (`logic.py` with its plant and cases in `logic/`), the reset test (`reset.tcl`), the d_cosim wrapper (`cosim/`), the development loop (`dev/`) |
| `coiquad/` | the control logic's numbers and integer arithmetic (`control.py`, the one source for the RTL, the model and the benches), measurements on waveforms, the band rule, the pump's gain and the divider's measurements, gaps and duty of the four phases, the spur from edge times, supply branches by block, the ngspice runner, the bit-true modulator reference, netlist counts |
| `tests/cases/` | the project's own tests |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `doc/` | design notes, the design review table, failure notes and plots |
