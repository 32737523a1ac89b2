Simulator tolerance and read accuracy
=====================================

At ngspice's default relative tolerance the transfer bench read the 10 pA row 1.5 mV away from a run with a tenfold tighter tolerance, and the deviation from the log line came out at 1.8 mV where the tighter run gave under 1 mV. The benches that judge millivolt figures (transfer, fpn, settle, lag and idle) set reltol to 1e-4, which moved the reads by under 0.4 mV against a further tightening of trtol.
