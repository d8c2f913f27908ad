# Column bench: VDD current in stress held the clock buffer

The column bench prints the VDD current during stress to show that no drain reset conducts from a stressed drain back into VDD. It read 0.54 to 0.60 uA for the column at tt, and the README took that as the column's own current.

The sequencer wrapper of the bench loads the clock with a kit clkbuf_1 and drives the column controls through kit buf_2 cells, and both were powered from the same source as the column. The clock buffer switching at 100 MHz drew about 0.53 uA of the reading. A trial run with the clock stopped in the middle of the stress gave 9.2 nA for the same window.

The bench now powers the sequencer wrapper from a source of its own at the same voltage (vvdd_logic), so i(vvdd) is the column alone. `signoff sim signoff/hcipuf.toml column --corner tt --samples 0` then read 9.19 nA for the column in stress (0.57 nA an element), with 16 of 16 elements reinforced, a selected Vds of 2.699 V, an unselected Vds of 9.6 mV and the smallest offset after stress 149.8 mV, as before the change.
