# v2i: linear part stalled by a low pbias

The first converter used `pfet_01v8` for the diode and the ring's head units. Their threshold put pbias near 0.55 V at every corner, and the control device (an lvt NMOS whose drain is pbias) left saturation once vctrl passed about 0.9 V. The linear part then stopped at about 16 uA, and band code 16 spanned only 1.24 over the window at tt instead of at least 1.45. The diode and the head units are now `pfet_01v8_lvt`, which lifts pbias to about 1.0 to 1.2 V, so the control device stays saturated up to the top of the window and the linear part can again rise across the whole window. This was seen with a dc sweep of vctrl on the converter alone and with the loaded ring at codes 8, 16 and 32.
