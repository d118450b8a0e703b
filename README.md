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
extracted yet). The tt and ss figures of the vco and loop benches are from one run a corner of
`signoff sim signoff/coiquad.toml BENCH --corner C` and the same loop driver (both before the 1 Tohm node shunt and the
shortened transient operating point were added, which act only where the operating point fails to converge).
The ff column is left to the CI run, which prints every corner's figures and had not finished when this page
was written, so its cells read "CI".

| row of the specification | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_low (lowest band, bottom) | at most 400 MHz | 289.3 | 277.0 | CI | vco bench |
| range_high (highest band, top) | at least 800 MHz | 1076.4 | 877.4 | CI | vco bench |
| band_overlap (least, adjacent bands) | at least 10 % | 62.5 | 44.2 | CI | vco bench |
| lock_typical (16-cycle error at N = 15 3/8) | at most 100 ppm, tt | −2.1 | | | loop bench, settling run |
| lock_corners | at most 100 ppm | −2.1 | 5.4 | CI | loop bench, settling run |
| ref_spur, power, jitter, settle, phase_margin, quadrature, duty, model_agreement, logic rows | | | | | not built yet, listed in `signoff/pending` |

The loop row uses the specification's two-run alternative, because the whole loop on transistors takes
about an hour a corner here. The settling run has the bias, PFD, pump, filter, vforce and the v2i input on
transistors, with the modulator RTL in d_cosim, and an oscillator and divider that are behavioural, fitted to
the band's tuning points measured on the transistor oscillator at that corner. The second run is eleven
reference cycles of `pll_core` on transistors alone, started in lock with fb_clk 2 ns early.

| figure of our own (goal) | bound | tt | ss | ff | run |
|---|---|---|---|---|---|
| start failures: rest and both latched states, lowest and highest band | 0 | 0 | 1 | CI | vco bench |
| divider counts against the modulator, transistor run | 0 errors | 0 of 6 | 0 of 6 | CI | loop bench, transistor run |
| net correction on C1 for an early fb_clk | negative | −2.27 mV | −0.23 mV | CI | loop bench, transistor run |

Other figures of the same runs:

| figure | tt | ss | ff |
|---|---|---|---|
| window vref_lo / vref_hi from the bias block (V) | 0.504 / 1.198 | 0.481 / 1.137 | CI |
| least band span, largest band spacing | 1.776, 1.145 | 1.570, 1.120 | CI |
| Kvco/f over the table and window (1/V) | 0.67 to 1.19 | 0.60 to 0.91 | CI |
| top code, bare schematic (MHz) | 1851.8 | 1461.5 | CI |
| highest table band with vctrl at vdd (MHz) | 1206.1 | 1035.3 | CI |
| band chosen for 768.75 MHz, icp_code | 32, 20 | 37, 32 | CI |
| Kvco of that band at lock (MHz/V) | 675 | 495 | CI |
| settling run: within 100 ppm after (us) | 1.04 | 1.26 | CI |

The tuning curves at tt are in `doc/vco_tuning.png` and the settling run at tt in `doc/lock_tt.png`.
Block figures are in `doc/datasheet.md`.

### Simulation cost

| run | tt | ss | ff |
|---|---|---|---|
| loop bench, transistor run: CPU seconds, time steps | 562, 28918 | 552, 24180 | CI |
| ngspice cost per transistor-step (1208 transistors in `pll_core`) | 16.1 us | 18.9 us | CI |
| loop bench, settling run: CPU seconds | 299 | 271 | CI |
| whole loop on transistors, 3 us (`make loop-full`) | 4912 CPU s, 17.8 us a transistor-step, still 121 ppm off at 3 us (`doc/runs/loop_full_tt.txt`) | not run | not run |
| vco bench, two jobs, wall time | about 22 min | | |
| CI (`.ci/run`), wall time on 8 cores | not recorded yet: the run of this commit had not finished when this page was written | | |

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
