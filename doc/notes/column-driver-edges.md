# Column control edges were too slow with small buffers

The first cut of the column drivers used a buf_8 for saen and a buf_4 for capture, isolate and stress. At the last element the rising edges took 0.45 ns on saen and 0.34 to 0.42 ns on the other lines (10 to 90 percent), well above the 100 to 200 ps that the elements expect. The rising edge is the slow one, because the kit buffers pull up through high-threshold PMOS.

A buf_16 on saen and a buf_8 on each of the other lines give 0.24 ns rising and 0.11 ns falling on saen, and 0.18 to 0.20 ns rising and 0.09 to 0.10 ns falling on the others, with the estimated line loads of 100 ohm and 55 fF. The saen rising edge stays slightly slow, because saen carries the tail and four reset gates of every element.
