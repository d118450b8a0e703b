# Behavioural development loop

`behavioural_loop.sp` closes the loop at N = 15 3/8 with dither off around the real `mash111` in d_cosim, through the same `mash_cosim` fragment that the transistor loop uses. Everything else is a stand-in: a tri-state PFD of XSPICE flops with a 100 ps reset, a pump of two ideal 12 uA current sources, the first-cut filter (R1 16 kohm, C1 50 pF, C2 2 pF, R3 16 kohm, C3 0.8 pF) as ideal elements, a `d_osc` oscillator of 768.75 MHz at 0.85 V with Kvco = 0.55 /V of that, and a divider of XSPICE gates. This bench belongs to no sign-off row, and its ideal elements stay in this folder.

The divider is a 5-bit down counter on the oscillator's rising edges. It loads the ratio lines (through an adc_bridge) when it reaches 1, and its output is high while the next count is 4 or more, so the feedback edge and the load happen on the same oscillator edge. The counter starts at 6 and the reference starts at a phase that puts its first edge 2 ns ahead of the first feedback edge. The filter capacitors start at 0.85 V (`uic`), and rst_n rises at 3 ns, before the first feedback edge.

## Running

```
SIGNOFF_HEADER=build/headers/tt.spice python3 benches/dev/run_behavioural_loop.py
```

The driver builds the Icarus binary, runs the deck and reads fb_clk and ref back. It checks that every feedback period holds the count that the bit-true reference predicts, and then prints these figures:

| figure | meaning |
|---|---|
| divider_count_errors | feedback periods whose oscillator count differs from the reference sequence |
| start_lead_ns | first feedback edge minus first reference edge |
| lock_ppm | frequency error of the last 16 feedback periods against 16 reference periods |
| settle_100ppm_us, settle_10ppm_us | end of the first 16-cycle window from which every window stays within the bound |
| cpu_s, timepoints | ngspice's analysis time and transient timepoints |

## Results

Runs of `run_behavioural_loop.py` over 12 us, one thread. The header only changes the kit buffers and loads on the ratio lines, so the corners differ only in the numerical floor.

| header | lock_ppm | settle_100ppm_us | settle_10ppm_us | cpu_s | timepoints |
|---|---|---|---|---|---|
| tt | 0.46 | 1.19 | 2.48 | 24.4 | 127530 |
| ss | -0.07 | 1.19 | 2.47 | 23.2 | 125071 |
| ff | -0.04 | 1.19 | 2.51 | 23.2 | 128331 |

The 16-cycle error stays within about 1 ppm once settled. That floor is numerical, because the modulator's pattern repeats every 16 cycles and leaves no error in the window, and the figure moves by half a ppm between headers that leave the loop itself unchanged. The run takes about 14 timepoints an oscillator cycle, which we put down to the events of the gate-level divider.
