# Sequencer: Icarus rejects `inside`

The first version of the sequencer decoded its column controls with `next_state inside {...}`. Verilator and Yosys accepted it, but Icarus Verilog 13 stops with "sorry: inside expressions not supported yet", and Icarus is the simulator that runs the sequencer inside ngspice's d_cosim. The controls are now decoded by a function with one case per step, which returns the six control bits together, so every tool reads the same source.

A second trap showed up in the self-check bench. A reset input that is 0 from time zero never makes a falling edge in Icarus, so the asynchronous reset did not act until the first clock edge and the outputs were unknown. The bench now drives rst_n low a fraction of a nanosecond after time zero. Inside d_cosim this does not arise, because the Icarus shim writes 0 to every input at the start, which is an edge from the unknown state.
