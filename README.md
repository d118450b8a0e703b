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
extracted yet), and comes from one CI run: `.ci/run` on a clean clone of commit a7dbb51 with an empty HOME,
whose `signoff run signoff/coiquad.toml` ran the vco and loop benches at tt, ss and ff side by side on
8 cores. The figures are those the benches printed (`build/signoff/coiquad/spec/BENCH/CORNER/command.log`).
That run's verdict was SIGNOFF OPEN: every failing item is in `signoff/pending`.

| row of the specification | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low (lowest band, bottom) | at most 400 MHz | 289.3 | 277.0 | 273.4 | vco bench |
| range_high (highest band, top) | at least 800 MHz | 1076.4 | 877.4 | 1348.3 | vco bench |
| band_overlap (least, adjacent bands) | at least 10 % | 62.5 | 44.1 | 76.5 | vco bench |
| lock_typical (16-cycle error at N = 15 3/8) | at most 100 ppm, tt | 19.1 | | | loop bench, settling run |
| lock_corners | at most 100 ppm | 19.1 | −3.3 | open: the bench stops at the operating point of its `pll_core` decks | loop bench, settling run |
| ref_spur, power, jitter, settle, phase_margin, quadrature, duty, model_agreement, logic rows | | | | | not built yet, listed in `signoff/pending` |

The loop row uses the specification's two-run alternative, because the whole loop on transistors took
82 CPU-minutes for 3 us at tt and had not settled by then. The settling run has the bias, PFD, pump, filter, vforce and
the v2i input on transistors, with the modulator RTL in d_cosim, and an oscillator and divider that are
behavioural, fitted to the band's tuning points measured on the transistor oscillator at that corner. The
second run is eleven reference cycles of `pll_core` on transistors alone, started in lock with fb_clk 2 ns
early. At ff and −40 °C the operating point of those `pll_core` decks fails gmin and source stepping, and
ngspice's fallback drops their presets, so the bench stops there and the ff loop figures are open
(`doc/failures/ff-cold-operating-point.md`).

| figure of our own (goal) | bound | tt | ss | ff | run |
|---|---|---|---|---|---|
| start failures: rest and both latched states, lowest and highest band | 0 | 0 | 1 | 2 | vco bench |
| divider counts against the modulator, transistor run | 0 errors | 0 of 6 | 0 of 6 | not measured | loop bench, transistor run |
| net correction on C1 for an early fb_clk | negative | −2.31 mV | −0.23 mV | not measured | loop bench, transistor run |

Other figures of the same run:

| figure | tt | ss | ff |
|---|---|---|---|
| window vref_lo / vref_hi from the bias block (V) | 0.504 / 1.198 | 0.481 / 1.137 | 0.528 / 1.258 |
| least band span, largest band spacing | 1.776, 1.145 | 1.570, 1.120 | 1.933, 1.194 |
| Kvco/f over the table and window (1/V) | 0.67 to 1.19 | 0.60 to 0.91 | 0.67 to 1.70 |
| top code, bare schematic (MHz) | 1851.8 | 1461.5 | 2350.4 |
| highest table band with vctrl at vdd (MHz) | 1206.1 | 1035.3 | 1275.6, not settled (`plan_vlimit_ff_unsettled`) |
| band chosen for 768.75 MHz, icp_code | 32, 20 | 37, 32 | not printed: the bench stops before its figures |
| Kvco of that band at lock (MHz/V) | 675 | 495 | not printed |
| settling run: within 100 ppm after (us) | 0.99 | 1.20 | not measured |

The tuning curves at tt are in `doc/vco_tuning.png` and the settling run at tt in `doc/lock_tt.png`, both
from earlier runs of the same benches whose tt figures match these. Block figures are in `doc/datasheet.md`.

### Simulation cost

CPU figures from the same CI run, with nine simulation threads sharing 8 cores, so each is slower than on
an idle machine (the loop bench's transistor run at tt took 562 CPU s, 16.1 us a transistor-step, alone).

| run | tt | ss | ff |
|---|---|---|---|
| loop bench, transistor run: CPU seconds, time steps | 1013, 28826 | 801, 24212 | not run |
| ngspice cost per transistor-step (1208 transistors in `pll_core`) | 29.1 us | 27.4 us | not run |
| loop bench, settling run: CPU seconds | 632 | 394 | not printed |
| whole loop on transistors, 3 us (`make loop-full`, own run, alone) | 4912 CPU s, 17.8 us a transistor-step, still 121 ppm off at 3 us (`doc/runs/loop_full_tt.txt`) | not run | not run |
| CI (`.ci/run`), wall time on 8 cores | 3368 s (56 min) | | |

## Running it

Two commands set everything up on a fresh machine of this project's kind and run the work:

```
make loop      # set-up, then the closed loop at the typical corner (CORNER=ss or ff for the others)
make test      # set-up, the project's own tests, every block deck, then signoff run on signoff/coiquad.toml
```

`make setup` alone installs the Python packages of `requirements.txt` and checks for the tools below.
`.ci/run` installs the Debian packages it needs and then runs `make test`.

The tools come with the machine image: ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`), Icarus
Verilog, Tcl, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run`
judges every row of the specification from the benches' figures at the tt, ss and ff corners. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is in
`signoff/pending`, which `make test` prints at the end.

Other targets: one per block deck (`make ring`, `make cp`, ... at `CORNER`), `make vco`, `make divider`,
`make mash-cosim`, `make dev-loop` (the behavioural development loop, outside every row) and `make loop-full`
(the whole loop on transistors from preset to lock, about an hour a corner).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file; `oscillator.sp`, `mmd.sp` and `pll_core.sp` are the parents |
| `rtl/` | `mash111.sv` |
| `benches/` | block decks (`*_tb.sp`), the `vco`, `loop` and `divider` bench drivers, the d_cosim wrapper (`cosim/`), the development loop (`dev/`) |
| `coiquad/` | measurements on waveforms, the ngspice runner, the bit-true modulator reference, netlist counts |
| `tests/cases/` | the project's own tests |
| `signoff/` | the configuration, the copy of the locked limits, and the pending list |
| `doc/` | design notes, the design review table, failure notes and plots |
