# lpf: false operating point with v2i on vctrl

Once `lpf_tb` loaded vctrl with v2i, the ff run failed its crossover check with the transimpedance 98% low and 68° late at 1 MHz. The operating point of that run had the v2i degeneration node at 47 kV, which is no real solution. With vctrl held only by the filter and a 1 Gohm bias, the DC solve wandered off, while the same v2i driven from a voltage source at 0.85 V solved normally. A nodeset of pbias at 1.1 V brings the solve to the right point at every corner. A run that compared the filter with and without v2i then showed the v2i load moving the transimpedance by 0.3° and 0.2% at 1 MHz. Any deck that leaves vctrl on the filter alone at its operating point, the closed loop included, can meet the same false solution.
