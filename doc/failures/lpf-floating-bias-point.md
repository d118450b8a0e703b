# lpf: R3 misread by the element fit

The first `lpf_tb` gave R3 0.6% below R1 at ss, although both resistors are the same device. The fit then used 1 kHz and 1 MHz, where the R3 C3 section lags by only 0.08 rad and C3 is hard to tell apart from C2, so any small stray admittance was read as a change in C3 and R3. One such stray came from the operating point, because the filter has no DC path of its own and at 125 °C the off vforce gates let vctrl float to 1.54 V. We now fit at 10 MHz, where C3 is well conditioned, and bias the input with 1 Gohm from 0.85 V, far above the filter's 3 Mohm at 1 kHz. Either change alone brought the gap to 0.16% (bias) or 0.01% (10 MHz). With vforce as the only load, both together left R1 and R3 within 0.01% at every corner. The v2i input, added to the bench later, is slightly lossy and leaves them within 0.15%.
