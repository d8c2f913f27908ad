# Delay cells pushed inner nodes below ground

The first hold on the stress line used three dlygate4sd3_1 cells. On a fast rising input the first inverter of the cell falls within about 50 ps, and its Miller charge pulls the node behind the long-channel second stage to 0.4 V below ground before that stage can hold it. That node is 2.19 V from VDD, over the oxide limit of 1.98 V, on a device of the column drivers.

Four dlymetal6s6s_1 cells (all short-channel stages) give a hold of about 1.3 ns with an excursion of 0.16 V beyond the rails, so the largest pair stays at 1.96 V at the typical corner. Note that any kit cell rings by 0.1 to 0.2 V beyond its rails on a fast edge in these parasitic-free netlists, which leaves little room under 1.98 V when VDD is 1.95 V.
