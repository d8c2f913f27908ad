# The sequencer does not restart in a second transient

The oxide testbench was first planned as two transients in one deck, one for each allowed power-up order, so that both could start from the same `.ic` state. The sequencer runs in Icarus through d_cosim, and a second `tran` in the same ngspice session did not restart it. Its outputs never moved in the second run, and every measure of that run fell out of its interval.

Both orders therefore run as two phases of one transient. Phase A starts from the `.ic` state and phase B starts from the state that the power-down of phase A leaves. The sequencer is held in reset across the power-down, so phase B also starts it from reset.
