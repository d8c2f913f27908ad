# The cosimulated sequencer ignored reset until its first clock edge

In the oxide testbench rst_n is low from the start, and VDD comes up with it. The sequencer in d_cosim only evaluates on an input event, and its asynchronous reset only acts on a falling edge of rst_n, which never comes. Its outputs therefore stayed at 0 (isolate low, so the elements were in normal mode) until the first clock edge, 1 us after VDD had come up. In silicon the flops sit in reset as soon as VDD is up.

The testbench now gives three clock cycles shortly after VDD reaches its level in each power-up phase and before VSTRESS is applied. The sequencer then holds its reset state, as it would in silicon, for the rest of the start-up window.
