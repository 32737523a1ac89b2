Co-simulation time reversal
===========================

The sequencer first ran in ngspice through the Icarus shim of d_cosim, with its clock generated inside the co-simulation. d_cosim cannot abandon a time step, so after ngspice rejects a step the Icarus time lies ahead of the analog time, and the shim then prints "Error: time reversal". The outputs still arrive at the right times, because the sequencer inputs never change during a run, but the error line voids the run, and the frame and column benches gave 40 to 55 such lines each.

Fix: the sequencer runs through ngspice's Verilator shim (vlnggen), which steps the Verilated model to the analog time without that check. The shim reads at most 31 bits a port, msb first, so the wrapper logpv_sequencer_cosim sends the lines in five 31-bit vectors, and the build checks the port order that the shim sees.
