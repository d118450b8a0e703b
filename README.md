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
extracted yet), and comes from one CI run: `.ci/run` on a clean clone of commit 049ca2c with an empty HOME,
whose `signoff run signoff/coiquad.toml` ran the vco, model, divider and loop benches at tt, ss and ff side
by side on 8 cores, and the model bench again with the planted filter fault. The figures are those the
benches printed (`build/signoff/coiquad/spec/BENCH/CORNER/command.log`). That run's verdict was
SIGNOFF OPEN: every failing item is in `signoff/pending`.

| row of the specification | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low (lowest chosen band, bottom) | at most 400 MHz | 377.6 | 374.9 | 370.9 | vco bench |
| range_high (highest chosen band, top) | at least 800 MHz | 954.4 | 864.1 | 965.5 | vco bench |
| band_overlap (least, adjacent bands) | at least 10 % | 89.5 | 80.2 | 95.4 | vco bench |
| jitter, 10 kHz to 25 MHz, worst fractional point (ps rms, estimate from device noise) | at most 40 | 27.9 | 27.6 | 34.0 | model bench |
| phase_margin, least over bands, Nint 8 to 16 and the window, logic's trim (deg) | at least 50 | 55.6 | 53.1 | 56.6 | model bench |
| settle, 10% step with modulator and dither running (us) | at most 5 | 10, not settled | 10, not settled | 10, not settled | model bench, missed |
| model_agreement, largest difference per cycle over the peak phase error | at most 20 % | 3.4 | 9.1 | 2.4 | loop bench, settling run against the model |
| lock_typical (16-cycle error at N = 15 3/8) | at most 100 ppm, tt | 4.6 | | | loop bench, settling run |
| lock_corners | at most 100 ppm | 4.6 | 31.8 | 6.7 | loop bench, settling run |
| ref_spur, power, quadrature, duty, logic rows | | | | | not built yet, listed in `signoff/pending` |

The jitter stretch row (32 ps) is missed at ff. The planted fault (the filter's zero resistor at half its
length) was caught by the phase-margin row.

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
| worst gap after a start (degrees from 90) | | 0.09 | 0.20 | 0.16 | vco bench |
| divider counts against the modulator, transistor run | 0 errors of at least 6 | 0 of 7 | 0 of 7 | 0 of 7 | loop bench, transistor run |
| filter change over the expected pump charge, early / late fb_clk | 0.5 to 2 | 1.02 / 0.86 | 1.08 / 0.67 | 1.00 / 0.89 | loop bench, transistor run |
| divider errors at 800 MHz, every ratio 5 to 20 in modulator steps | 0 | 0 | 0 | 0 | divider bench |
| least counting limit over the corners less 1.2 times the greatest v2i limit | at least 0 | | | 2300 − 1.2 × 1058.2 = 1030.2 | divider and vco benches |
| least room left for a target at the other end of −40 to 125 °C | at least 0 | 3.11 % | 2.76 % | 5.62 % | vco bench |
| jitter term at 405 MHz: modulator (ps) | at most 18 | 19.6 | 15.1 | 24.4 | model bench: missed, pending |
| jitter term: pump folding, worst of 405 and 795 MHz (ps) | at most 8 | 2.6 | 3.8 | 1.7 | model bench |
| jitter term at 405 MHz: v2i and bias (ps) | at most 12 | 11.7 | 14.2 | 9.3 | model bench: missed at ss, pending |
| jitter term at 405 MHz: ring (ps) | at most 9 | 13.5 | 14.6 | 20.7 | model bench: missed, pending |
| jitter term at 405 MHz: filter resistors and pump current in power sum (ps) | at most 5 | 8.3 | 10.2 | 6.7 | model bench: missed, pending |

Other figures of the same run:

| figure | tt | ss | ff |
|---|---|---|---|
| window vref_lo / vref_hi from the bias block (V) | 0.504 / 1.198 | 0.481 / 1.137 | 0.528 / 1.259 |
| chosen band codes | 29, 34 | 33, 38 | 23, 27 |
| least band span, largest band spacing | 2.174, 1.163 | 2.016, 1.143 | 2.254, 1.154 |
| Kvco/f over the chosen bands and window (1/V) | 0.91 to 1.32 | 0.83 to 1.33 | 0.90 to 1.35 |
| top code at vref_hi, bare / loaded by the buffers (MHz) | 2103.9 / 1518.5 | 1696.9 / 1223.9 | 2643.5 / 1910.6 |
| highest chosen band with vctrl at vdd (MHz) | 1058.2 | 948.2 | 1056.4 |
| divider: highest frequency at which every ratio 5 to 20 counts right (MHz, 100 MHz steps) | 3000 | 2300 | 3600 |
| band chosen for 768.75 MHz, icp_code from the logic's trim, pump gain around its lock offset | 34, 19, 1.00 | 38, 23, 0.92 | 27, 19, 1.02 |
| Kvco of that band at lock (MHz/V) | 781 | 622 | 789 |
| crossover span over bands and ratios, logic's trim (MHz) | 0.69 to 1.00 | 0.71 to 0.97 | 0.74 to 1.04 |
| settling run: within 100 ppm after (us) | 0.62 | 1.15 | 1.13 |

The tuning curves at tt are in `doc/vco_tuning.png` and the settling run at tt in `doc/lock_tt.png`, both
from runs of the benches at tt on commit 0987a27 outside CI. They show the first loop's v2i, pump and divider
and have not been redrawn since. Block figures are in `doc/datasheet.md`. The oscillator's drift with
temperature at a fixed vctrl is in `doc/runs/drift.txt`, from the earlier v2i.

### Simulation cost

CPU seconds as each bench printed them in the same CI run, with up to nine bench jobs sharing 8 cores, so
each is slower than on an idle machine.

| run | tt | ss | ff |
|---|---|---|---|
| vco bench | 625 | 486 | 646 |
| model bench | 422 | 426 | 504 |
| divider bench | 491 | 435 | 570 |
| loop bench, whole | 1083 | 1036 | 1455 |
| loop bench, settling run | 229 | 230 | 263 |
| loop bench, `pll_core` operating point | 33 | 57 | 120 |
| loop bench, transistor run (time steps) | 610 (15791) | 513 (13266) | 854 (18687) |
| ngspice cost per transistor-step (1446 transistors in `pll_core`) | 26.5 us | 26.5 us | 31.4 us |

The model bench with the planted fault ran again at the three corners (498 s of wall time). The whole CI run
(`.ci/run`) took 2743 s (46 minutes) of wall time on 8 cores and 172.8 CPU-minutes, as GNU time counted them
over `make test`, against 95.9 in the run of dc95972 before the model bench and its fault joined sign-off.
That leaves little of the 240 that two cores allow once the phases and integer benches come
(`ci_cpu_budget` in `signoff/pending`).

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
phase noise by source. Its runs on commit 5594c21 (the same circuits, outside signoff) are in
`doc/runs/model_*.txt`, and agree with the CI run within 0.8 ps term by term except the ring's term at ff (16.1
against 20.7 ps), which also moves the total there (31.6 against 34.0 ps). Their plot at ff, the worst corner, is `doc/phase_noise_ff.png`. The settle row needs the
modulator's error cancelled, and its three attempts are in `doc/failures/model-settle.md`.

## Running it

Two commands set everything up on a fresh machine of this project's kind and run the work:

```
make loop      # set-up, then the closed loop at the typical corner (CORNER=ss or ff for the others)
make test      # set-up, the project's own tests, every block deck, then signoff run on signoff/coiquad.toml
```

`make loop` shows the loop bench's progress as it goes (band rule, pump charge curve, settling run with the model beside it, transistor
run, about 18 CPU-minutes at tt) and ends with a summary: the rows that held, and the rows that are not built or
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
`make mash-cosim`, `make phases-temperature` (the phases bench on three mismatch samples at -40 and 125 °C, tt process), `make dev-loop` (the behavioural development loop, outside every row) and `make loop-full`
(the whole loop on transistors from preset to lock, about an hour a corner).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file; `oscillator.sp`, `mmd.sp` and `pll_core.sp` are the parents |
| `rtl/` | `mash111.sv` |
| `benches/` | block decks (`*_tb.sp`), the `vco`, `model`, `loop`, `divider`, `phases` and `integer` bench drivers, the d_cosim wrapper (`cosim/`), the development loop (`dev/`) |
| `coiquad/` | measurements on waveforms, the band rule, the pump's gain and the divider's measurements, gaps and duty of the four phases, the spur from edge times, supply branches by block, the ngspice runner, the bit-true modulator reference, netlist counts |
| `tests/cases/` | the project's own tests |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `doc/` | design notes, the design review table, failure notes and plots |
