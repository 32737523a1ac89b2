Drained follower source and the selection kick
==============================================

With the follower drain tied to vss, an unselected follower keeps conducting from its source s to vss and drains s within about 0.1 ms. At the next selection s must rise by about 0.5 V, and the gate capacitance lifts the floating pd node. A pixel bench that reads a 10 pA row twice, 5 ms apart, showed a lift of 22 mV at tt and at ss on the second read, against a budget of 6 mV.

Fix at the cause: an nfet_01v8 switch driven by sel is placed in the follower drain, so an unselected follower carries no current and s keeps its last level. This cut the kick to 6.5 mV (tt), 15.5 mV (ss) and 5 mV (ff). A cap_mim_m3_1 of 5 by 5 um on pd (about 55 fF) brings it under 6 mV at every corner, and pd still reaches its log level at 10 pA well inside the 5 ms frame after reset (the lag bench reads within 0.02 mV of the settled value at ss and 0 C). The drain switch is 1 um long, since a minimum-length one leaked enough at ff and 70 C to drain s within a frame in some mismatch samples, which brought the kick of up to 24 mV back. The transfer bench prints the lift as kick_mv, which the row selection_kick holds to 6 mV.
