# outbuf: first stage and regulator mismatch broke quadrature

The first runs of the phases bench under mismatch (tt, schematic) gave a quadrature error of 5.67 degrees
at 800 MHz for seed 1 against the 4 degree row, with gaps of 84.3, 93.5, 92.7 and 89.4 degrees, and 2.16
degrees for seed 2. They were run directly while the bench was still being written, on headers from
`benches/header.py` with the mismatch switch set by hand, so they are not signoff's samples 1 and 2. The
bench splits each gap into the stages that move it, from the middles of the pulses at the ring node, the
buffer's gate, the first stage's output and the buffer's output, and from the output's duty:

| stage (largest share of a gap, degrees) | seed 1 | seed 2 |
|---|---|---|
| ring | 1.41 | 0.40 |
| coupling | 0.06 | 0.02 |
| first stage | 3.24 | 1.40 |
| rest of the buffer | 0.29 | 0.84 |
| regulator | 1.24 | 1.54 |

The regulator corrects a threshold offset of the first stage, but not the stage's average delay, which
passes straight to the rising edge. At w=1 and 2 um the first stage drove a load as large as itself, so its
delay was long and its spread large. The regulator's share is the duty that it leaves: 1 mV between its
half-supply reference and the output's average is 0.1 degree on the rising edge, and the kit's mismatch
figure for the reference's two resistors (w=0.35, l=60) gives about 6 mV rms.

The first stage was doubled in width (w=2 and 4 um) into the same second stage, and the regulator's
reference resistors got four times the area (w=0.69, l=129) and its input pair and mirror three times
(w=4, l=6). Seed 1 then gave 2.53 degrees at 800 MHz, with the first stage's share at 1.27 and the
regulator's at 0.88. Those two runs started from a shorter settling schedule than the final bench, so their
gaps had not settled to better than 0.4 to 0.5 degree. The ten samples of the final circuit are in
`doc/runs/phases_tt.txt`. The wider first stage slows the ring's loaded top (see
`outbuf-input-load.md`).
