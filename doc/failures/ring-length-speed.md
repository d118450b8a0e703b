# ring: twice-minimum length too slow at ss

The ring was first drawn at l=0.3 for every core device. At ss (1.71 V, 125 °C) it reached only about 1.35 GHz with the virtual supply held at 1.4 V, and the head source cannot leave more than about 1.3 V at the top code, so the 1.8 GHz bare-schematic target was out of reach. At l=0.2 the same ring runs at 1.7 GHz with 1.2 V and 2.5 GHz with 1.4 V. The core NMOS are now l=0.2, the core PMOS are `pfet_01v8_lvt` at their minimum length of 0.35, and the head units keep l=1, since the head current carries most of the flicker noise into the frequency.
