Run time of the follower sweep
==============================

The first follower sweep of the model bench held the whole readout on col, with phi1 and phi2 high, and swept pd in a DC sweep of 141 points. It took 107 s for one mode, as the extracted FPN stage and OTA took many Newton iterations at each point, against 0.3 s for the operating point alone.

Fix: the sweep holds only logpv_sample_hold, with its load on, and logpv_bias on col, and x on a source at vcm where the amplifier would hold it in auto-zero. col is the same within 2 uV, and both modes' sweeps with the open-circuit and reset points take about 7 s.
