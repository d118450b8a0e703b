# cp: unit sources merged into fingers changed the pump

To cut the loop's simulation time, each bit's repeated unit sources were merged into one device with nf equal to the unit count and the total width, for instance 32 units of pfet_01v8_lvt w=0.7 l=6 as one device of w=22.4 nf=32. The pump deck then gave 10.4 uA at code 32 instead of 12.5 uA, and UP and DN differed by 27 to 29% across the window instead of 1.1%. The kit's binned models do not treat a fingered device as the same number of narrow units, so the merged pump was a different circuit. We kept the units as repeated instances and took the simulation cost.
