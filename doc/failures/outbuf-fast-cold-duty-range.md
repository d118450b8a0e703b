# outbuf: duty range short at ff and -40 °C

outbuf_tb checks that stepping vadj to 0.5 V and to 1.3 V moves the open-loop duty at least 5% either
side of 50%. With a 600 kohm self-bias resistor beside the 300 kohm vadj resistor, vadj set two thirds of
the gate bias. That passed at tt and ss, but at ff, 1.89 V and -40 °C, 800 MHz, the duty only reached
39.2% to 54.1% and the deck failed. The slope of duty against vadj falls at the fast corner, and the
open-loop duty at vadj = 0.9 V is already low there (46.4%). The self-bias resistor was doubled to
about 1.2 Mohm, so vadj now sets 80% of the gate bias. The same ff run then gave 36.3% to 56.6% and passed.
