Phases through the wake-up wait
===============================

The first wake bench held phi2 high from power-down through the whole wake-up wait, as in power-down itself. Its first read of a 10 pA row lay 6.8 mV above the read one frame later (tt, fast mode, 50 us wait, schematics), while the 10 nA row held within 0.01 mV. phi2 turns the column load on in logpv_sample_hold, so once the bias came up the load charged col to vdd with no row selected. The unselected pixels' source nodes followed col through their select switches within the wait, and when the 10 pA row was then selected its source fell by about 0.9 V and pulled pd down by 17 mV through the follower. The 10 pA photocurrent recharges pd far more slowly than a row lasts. In power-down itself the load is off and col stays at its leakage level (0.94 V at tt).

Fix: phi2 is high only while power_down is high. During the wake-up wait the sequencer holds the idle phases, phi3 high and phi2 low, as between frames, so the load stays off. The same read then lies within 0.13 mV of the later one. Holding park together with phi2 through the wait gave 0.12 mV as well, since the dummy row then holds col at the dark level.
