Bench run time and time step
============================

The first transfer bench took 8 minutes for one run. It gave .tran a print step of 10 ns and no maximum step, and ngspice then takes the print step as its maximum step, so a 5 ms frame cost half a million points. The phase sources also pulsed every row period through the idle part of the frame.

Fix: the benches give a print step of 100 ns and a maximum step of 2 us, and the phase sources pulse only in the slots of a frame (one pulse a slot and a frame, added in series). A transfer run now takes 15 to 30 s.
