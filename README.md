# coiquad

coiquad is a fractional-N clock synthesiser IP for SKY130. It multiplies a 50 MHz reference to 400 to
800 MHz, gives four outputs 90° apart, and lets a compute tile step its clock while the clock keeps running.
A third-order MASH 1-1-1 modulator drives a multi-modulus divider of TSPC 2/3 cells. The oscillator is a
four-stage ring of static inverters with feedforward inverters between opposite nodes for quadrature, tuned by
steering its whole core current through a PMOS head source with 63 binary-weighted units. Every analog block
is a hand-written SPICE subcircuit on the kit's devices, and the modulator is synthesisable SystemVerilog.

```
 ref_clk ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► v2i ──pbias──► ring ──4 phases──► outbuf ×4 ──► clk_out[3:0]
              ▲              ▲               ▲                    ▲                   │   ▲
              │          icp_code       vforce (cal)         band_code          tap ×4│  dutyreg ×4
              └── fb_clk ◄── retime ◄── mmd (tspc23 ×4) ◄──── tap of phase 0 ◄────────┘
                                 ▲
                     ratio[4:0] from mash111 (RTL, clocked by fb_clk)
 bias (beta multiplier, window ladder, V/R pump reference) feeds v2i, dutyreg and cp
```

## Results

Every figure here is from the schematic (junction areas and estimated wire loads, nothing drawn or
extracted yet), and comes from one CI run: `.ci/run` on a clean clone of commit a857971 with an empty HOME,
whose `signoff run signoff/coiquad.toml` ran the vco, divider and loop benches at tt, ss and ff side by side
on 8 cores. The figures are those the benches printed (`build/signoff/coiquad/spec/BENCH/CORNER/command.log`).
That run's verdict was SIGNOFF OPEN: every failing item is in `signoff/pending`.

| row of the specification | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low (lowest chosen band, bottom) | at most 400 MHz | 373.7 | 375.8 | 379.8 | vco bench |
| range_high (highest chosen band, top) | at least 800 MHz | 949.5 | 874.2 | 976.2 | vco bench |
| band_overlap (least, adjacent bands) | at least 10 % | 88.4 | 80.1 | 93.1 | vco bench |
| lock_typical (16-cycle error at N = 15 3/8) | at most 100 ppm, tt | 46.5 | | | loop bench, settling run |
| lock_corners | at most 100 ppm | 46.5 | 0.7 | 8.3 | loop bench, settling run |
| ref_spur, power, jitter, settle, phase_margin, quadrature, duty, model_agreement, logic rows | | | | | not built yet, listed in `signoff/pending` |

The bands are chosen at each corner by one rule over all 64 codes (`coiquad/bands.py`, also described in
`doc/datasheet.md`), between the vref_lo and vref_hi that the bias block gives at that corner.

The loop rows use the specification's two-run alternative, because the whole loop on transistors took
82 CPU-minutes for 3 us at tt and had not settled by then. The settling run has the bias, PFD, pump, filter,
vforce and the v2i input on transistors, with the modulator RTL in d_cosim, and an oscillator and divider
that are behavioural, fitted to the chosen band's tuning points measured on the transistor oscillator at that
corner. The second run has `pll_core` on transistors alone, started from an operating point solved with the
presets held and followed from 27 °C to the corner's temperature. It starts with the pump off and the
reference low, pauses at the second feedback edge after the modulator's release and predicts the next one
from the ring's period; one reference edge then clears the PFD with the pump still off, the pump is enabled,
a second reference edge meets the predicted feedback edge, and four come with fb_clk 2 ns early and three
with it 2 ns late (the first early and late errors came out near −2.5 and +1.1 ns, because the divider's
intervals follow the modulator). Both runs use a relative tolerance of 2e-3 (`benches/loop.py` says what that
moved at tt against 1e-3). The lock error over the last 16 cycles is a small residue of the settling run and
moves by tens of ppm with such details: at tt it read 42.9 ppm at 1e-3 in the run of 180bc96, −0.8 ppm at
2e-3 in a run outside CI, and 46.5 ppm in this run, whose pump unit current differed in the sixth digit.

| figure of our own (goal) | bound | tt | ss | ff | run |
|---|---|---|---|---|---|
| start failures: rest and both latched states, lowest and highest chosen band, every gap within 1° of 90° after settling | 0 | 0 | 0 | 0 | vco bench |
| worst gap after a start (degrees from 90) | | 0.10 | 0.19 | 0.14 | vco bench |
| divider counts against the modulator, transistor run | 0 errors of at least 6 | 0 of 7 | 0 of 7 | 0 of 7 | loop bench, transistor run |
| filter change over the expected pump charge, early / late fb_clk | 0.5 to 2 | 0.79 / 0.87 | 0.68 / 0.66 | 0.78 / 1.04 | loop bench, transistor run |
| divider errors at 800 MHz, every ratio 5 to 20 in modulator steps | 0 | 0 of 18 | 0 of 18 | 0 of 18 | divider bench |
| least counting limit over the corners less 1.2 times the greatest v2i limit | at least 0 | | | 2300 − 1.2 × 1079.3 = 1004.8 | divider and vco benches |
| least room left for a target at the other end of −40 to 125 °C | at least 0 | 2.83 % | 8.14 % | −1.18 % | vco bench: missed at ff, pending |

Other figures of the same run:

| figure | tt | ss | ff |
|---|---|---|---|
| window vref_lo / vref_hi from the bias block (V) | 0.504 / 1.198 | 0.481 / 1.137 | 0.528 / 1.259 |
| chosen band codes | 28, 33 | 32, 37 | 23, 27 |
| least band span, largest band spacing | 2.178, 1.167 | 2.029, 1.147 | 2.226, 1.153 |
| Kvco/f over the chosen bands and window (1/V) | 0.92 to 1.33 | 0.87 to 1.31 | 0.90 to 1.29 |
| top code at vref_hi, bare / loaded by the buffers (MHz) | 2188.1 / 1582.5 | 1782.0 / 1288.8 | 2700.7 / 1954.4 |
| highest chosen band with vctrl at vdd (MHz) | 1072.5 | 977.1 | 1079.3 |
| divider: highest frequency at which every ratio 5 to 20 counts right (MHz, 100 MHz steps) | 3000 | 2300 | 3600 |
| band chosen for 768.75 MHz, icp_code, pump gain around its lock offset | 33, 18, 0.92 | 37, 32, 0.72 | 27, 20, 0.69 |
| Kvco of that band at lock (MHz/V) | 780 | 658 | 796 |
| settling run: within 100 ppm after (us) | 1.61 | 1.57 | 1.51 |

The tuning curves at tt are in `doc/vco_tuning.png` and the settling run at tt in `doc/lock_tt.png`, both
from runs of the benches at tt on commit 0987a27 outside CI (the lock run there ended at −23.6 ppm). They show
the first loop's v2i and divider and have not been redrawn since.
Block figures are in `doc/datasheet.md`. The oscillator's drift with temperature at a fixed vctrl is in
`doc/runs/drift.txt`.

### Simulation cost

CPU seconds as each bench printed them in the same CI run, with nine bench jobs sharing 8 cores, so each is
slower than on an idle machine.

| run | tt | ss | ff |
|---|---|---|---|
| vco bench | 435 | 339 | 430 |
| divider bench | 480 | 427 | 552 |
| loop bench, whole | 887 | 798 | 1066 |
| loop bench, band rule and pump gain | 126 | 120 | 137 |
| loop bench, settling run | 176 | 189 | 206 |
| loop bench, `pll_core` operating point | 31 | 29 | 109 |
| loop bench, transistor run: free part, two clearing and seven measured cycles (time steps) | 551 (16026) | 457 (13296) | 609 (18698) |
| ngspice cost per transistor-step (1326 transistors in `pll_core`) | 25.8 us | 25.7 us | 24.4 us |
| whole loop on transistors, 3 us (`make loop-full`, an earlier netlist, alone) | 4912 CPU s, 17.8 us a transistor-step, still 121 ppm off at 3 us (`doc/runs/loop_full_tt.txt`) | not run | not run |

The whole CI run (`.ci/run`) took 1379 s (23 minutes) of wall time on 8 cores and 101.2 CPU-minutes, as
GNU time counted them over `make test`, against 139.3 in the run of 180bc96. The cuts: the loop's free part
and its transistor cycles are one run, paused between the two, where they were two runs of the same deck; the
loop's two runs use a relative tolerance of 2e-3 in place of 1e-3; the divider's 800 MHz run steps through the
same sequence as its counting runs and is the lowest of them, so the bisection needs one run less, and a run
whose reference edge is missing is repeated only when a settle run moves the prediction; the pump's gain has
a deck of its own that carries one static pump where the old deck carried four (`benches/cp_gain_tb.sp`;
timed at tt outside CI, 102 and 12 CPU s for the two decks against 234 for the one deck before); latched starts run 100 ns in place of 150; and the vco bench runs its decks one at a time.
The loop bench at ff is still over the 15 CPU-minutes a corner aimed at (`loop_bench_cost` in
`signoff/pending`). The run ended `SIGNOFF OPEN` with exit status 0: every failing item is in
`signoff/pending`. Later commits change documents, the pending list, and the way `benches/loop.py` writes
the paused run's control block (the same commands, now through the bench's one `control` writer). A second
clean-clone run, of f502416, which changed only documents and the pending list, took 1577 s and 106.0 CPU-minutes and also ended with exit status 0. A third, of 7653445, ran the same decks
to the same time steps and figures but took 1770 s and 120.0 CPU-minutes, because each time step cost about
35% more CPU (34.2 against 25.8 us a transistor-step in the loop bench at tt), so the count moves by a fifth
with the machine, and 120 is met in two of the three runs and not with margin (`ci_cpu_budget` in
`signoff/pending`). All three are well under the 240 that two cores allow.

### Phase-domain model

The model (`model/`, NumPy and SciPy) and its bench (`benches/model_bench.py`) are built but not yet a
sign-off bench, so the jitter, settle and phase-margin rows are still in `signoff/pending`. The bench
measures every block at its corner and runs the model on them: bands and tuning points, filter elements,
the pump's charge against lag over ±5 ns, the retime delay, noise from `.noise` of v2i with the ring's head,
of the pump and of the filter, and the ring's phase noise from charge kicks and `.noise` at 32 points of
its cycle. Random jitter here is an estimate from simulated sensitivities and device noise. The reference's
phase noise is an assumption and its term is shown apart (0.12 ps).

The figures below are from `make phase-noise CORNER=...` on commit dc95972, with the circuits in `spice/`,
schematic. Their outputs are in `doc/runs/model_*.txt`, and the phase noise by source at ss is in
`doc/phase_noise_ss.png`.

| figure | tt | ss | ff |
|---|---|---|---|
| least phase margin over bands, ratios 8 to 16 and the window, logic's trim (deg) | 57.1 | 55.5 | 55.5 |
| crossover span (MHz) | 0.59 to 0.85 | 0.64 to 0.83 | 0.62 to 0.88 |
| jitter, 10 kHz to 25 MHz, worst of 405 and 795 MHz fractional (ps rms) | 90.4 | 103.5 | 78.9 |
| terms at 405 MHz: v2i, ring, modulator, folding, filter, pump (ps) | 86.6, 14.5, 15.2, 12.5, 8.3, 3.6 | 100.5, 16.1, 10.7, 10.5, 10.4, 4.1 | 71.2, 16.9, 22.4, 17.8, 6.5, 3.3 |
| settle of a 10% step with the modulator and dither on (us) | 10, not settled | 10, not settled | 10, not settled |
| the same without the modulator (us) | 4.62 | 5.22 | 3.42 |
| bench cost (CPU s) | 328 | 309 | 373 |

The v2i term is the design review's G1 and sets the jitter. A quieter v2i (`doc/failures/v2i-reference-noise.md`)
brought it to 12 to 18 ps in a run outside the project's circuits, but it cost the loop bench's early
correction at ff and is not in `spice/`. The settle row needs the modulator's error cancelled
(`doc/failures/model-settle.md`).

## Running it

Two commands set everything up on a fresh machine of this project's kind and run the work:

```
make loop      # set-up, then the closed loop at the typical corner (CORNER=ss or ff for the others)
make test      # set-up, the project's own tests, every block deck, then signoff run on signoff/coiquad.toml
```

`make loop` shows the loop bench's progress as it goes (band rule, pump gain, settling run, transistor
run, about 15 CPU-minutes at tt) and ends with a summary: the rows that held, and the rows that are not built or
not met yet with their reasons from `signoff/pending`. It fails only when a row misses and is not listed
there. `make vco` does the same for the vco bench.

`make setup` alone installs the Python packages of `requirements.txt` and checks for the tools below.
`.ci/run` installs the Debian packages it needs and then runs `make test`.

The tools come with the machine image: ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`), Icarus
Verilog, Tcl, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run`
judges every row of the specification from the benches' figures at the tt, ss and ff corners. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is in
`signoff/pending`, which `make test` prints at the end.

Other targets: one per block deck (`make ring`, `make cp`, `make drift`, ... at `CORNER`), `make vco`, `make divider`,
`make mash-cosim`, `make dev-loop` (the behavioural development loop, outside every row) and `make loop-full`
(the whole loop on transistors from preset to lock, about an hour a corner).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file; `oscillator.sp`, `mmd.sp` and `pll_core.sp` are the parents |
| `rtl/` | `mash111.sv` |
| `benches/` | block decks (`*_tb.sp`), the `vco`, `loop` and `divider` bench drivers, the d_cosim wrapper (`cosim/`), the development loop (`dev/`) |
| `coiquad/` | measurements on waveforms, the band rule, the pump's gain and the divider's measurements, the ngspice runner, the bit-true modulator reference, netlist counts |
| `tests/cases/` | the project's own tests |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `doc/` | design notes, the design review table, failure notes and plots |
