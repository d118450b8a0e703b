# hop bench: start constants taken from the phases bench

The hop bench started its regulators and its kick run with the phases bench's VADJ_RISE and KICK_RUN_STEPS. When the phases bench moved to one transient a frequency, those two constants went away, and the hop bench stopped with an AttributeError in the clean-clone CI run of 4d935fa before its deck was written. The hop bench now keeps the two values it was designed with (0.19 V and a 100-step kick run, the integer bench's start), and `signoff sim signoff/coiquad.toml hop --corner tt` gives the same figures as before (no bad pulse, 7.82% peak over the target).
