Constant select in the step decoder
===================================

The first sequencer with power-down read the synchronised run input as run_sync[1] inside the step decoder's always_comb. Icarus compiled it with "sorry: constant selects in always_* processes are not fully supported", because it then makes the process sensitive to every bit of the vector. The logic was right, but the model's unit test compiles the sequencer and fails on any message from the compiler, so it failed, and a build that prints warnings would hide new ones.

Fix: run_sync[1] gets a name of its own (running) through a continuous assignment, as frame_due already had, and the decoder reads that.
