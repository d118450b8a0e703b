# Band, tuning and pump parts of the model, loop and integer benches

In the clean-clone CI run of 5a0c55b the band rule and its tuning points cost the model bench 176 to 181 CPU s a corner, the loop bench 135 to 151 and the integer bench 108 to 110, and the pump's charge curve 84 to 109 s in each of the model and loop benches. Together these parts were about a fifth of the CI's 275 CPU-minutes, against the 200 that the CI budget asks. The aim was to make them at least a third cheaper with the same bands, vctrl and curves.

## Where the time goes

A tuning deck of the loaded oscillator (bias, v2i, ring and four buffers, about 450 transistors) at tt ran 677 time points with 2829 Newton iterations in 16 to 17 s of transient on a machine at a load of 7, and parsed the circuit in 1.7 s with the settings that signoff gives ngspice (`ng_nomodcheck` among them). Without those settings the parse took 5.5 s. A deck with no middle to kick about parses three times, since its kick run uses `alterparam` and `reset`. The pump's charge curve ran 16796 time points, held there by its 20 ps maximum step over 325 ns, and most of its time is device evaluation of the bias block, the pfd and the pump (447 transistors).

## Attempts

1. All tuning points of a bench in one ngspice session in pipe mode, which parses the circuit once. Between points the band bits and vctrl were changed with `alter`, and each ring node was held by a behavioural source of 1 kS to its own kick source while a node `hold` was at 1 V and time was 0, which is the transient's operating point, as `.ic` does. The points read within -183 to +74 ppm of the batch decks at tt and ff, with the same bands as the batch decks at tt (29 and 34) and ff (22 and 26), the bands 33 and 38 at ss that the committed parameter sets hold, and the same vctrl for the loop and integer targets to 1 uV. Run outside signoff's settings, where the parse costs three times as much, the session was 38 to 40% cheaper than the batch decks. With signoff's settings a single point took the same time points, iterations and analysis time in both (17.3 against 16.4 s, run side by side), and six points took 138.8 CPU s in the session against 112.5 in batch decks, also side by side. The parse is too small a share for the session to pay. Rejected, and the benches keep one deck a point.
2. Only the four phases and the core supply saved in that session, in place of every node: the same frequencies to the last digit, 108.8 against 130.0 CPU s for six points run one after the other. Not kept, since it went with the session. The batch decks already save their waveforms only from the start of the measured window.
3. Device bypass (`option bypass=1`) in the tuning decks: 57 against 76 CPU s for six points at tt, but every point read about 0.1% fast (380.27 against 379.87 MHz at code 29, vref_lo), more than a middle 30 mV off and enough to move a band's end across the rule's bounds. Rejected.
4. Device bypass in the pump's charge curve at tt: 58 against 70 CPU s, but the charges moved by up to 0.46 fC, as much as the scatter that trtol 1 removed there. Rejected, as for the transistor run in "Loop and model benches over their CPU budget".
5. Fewer lags in the pump's charge curve, without the points at -3 and +3 ns where the curve is straight. The model's figures at tt from the same measured points moved by at most 0.03 ps, except the folding term at 405 MHz, 2.435 against 2.407 ps, because the least-squares line of the straight pump depends on which points it is fitted to. It would save 2 of the deck's 16 cycles. Not taken, since it changes what the modulator and folding terms are fitted on.
6. A band search without its first probe at code 63. A first probe elsewhere saves a deck only when it lands on the first band's code or the one above, and nothing in a bench predicts that before its first deck, while code 63 is the upper bracket of every later band. Not taken.

## Result

Nothing is changed in the benches. The tuning decks cost their transient, which the rule's points and the model's five points a band fix, and the pump's curve costs its step, which its accuracy fixes. A further cut needs fewer points or a cheaper transient per point, and neither was found here.
