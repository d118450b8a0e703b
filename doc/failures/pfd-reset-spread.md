# pfd: reset pulse does not fit 300 to 500 ps at both ss and ff

With a kit delay buffer in the reset path, the pulse grows about 2 to 1 from ff (-40 C, 1.89 V) to ss (125 C, 1.71 V), while the window allows only 1.67 to 1.
The flip-flop's own reset-to-output path, with the nand and the drivers, already spans 163 to 356 ps, so even a delay that did not move at all would leave under 10 ps of room.
We tried a current-timed delay fed from a small beta multiplier inside the pfd. Its first version charged a 0.24 pF capacitor with 1.25 uA, which takes about 170 ns to trip, so the flops were never reset within a reference cycle; the sizes should have been in fF. With the timing node reduced to wiring and device capacitance, the spread was still 313 to 647 ps, because the parasitic capacitance and the short PMOS copy follow the process.
The cell keeps a plain kit buffer (sky130_fd_sc_hd__clkdlybuf4s18_1) chosen so that ff stays above 300 ps, since the pump switches are slowest at ss and a short pulse at ff is the dead-zone risk. With the pump as load, pfd_tb measures the pulse at about 310 ps at ff, 420 ps at tt and 600 ps at ss, so ss is over the 500 ps limit and is listed as unmet.
