Column line in the wake-up wait
===============================

The first wake-up held phi2 alone for the WAKE_CYCLES wait. phi2 switches the column load on, and with no row selected nothing drove col, so the load pulled it to vdd for the whole 100 us. The sources of the unselected followers followed col to 1.8 V, where they sit near 0.57 V with col parked. The source of a row then fell by some 1.2 V as the row was selected, and the step coupled into pd through the follower's gate capacitance. A 10 pA diode does not recover from that within phi1, so in the frame bench (tt, fast, schematic, first frame) the 10 pA row put out 12 mV higher than with col parked. In the column bench at tt (all five cells extracted, the harness's power_down left unconnected in a copy of the deck) the 64 reads of the first frame bent away from the log line at low light, and column_read came to 11.8 mV against its limit of 12 mV, where run b4e24fd gave 2.52 mV.

Fix: park rises as power_down falls and stays high with phi2 through the wait, so the dummy row holds col at its dark level while the bias comes up, as in the park step that follows. The column bench then gave 2.48 mV. The sequencer's checker fails a wake-up wait with phi2 high and park low.
