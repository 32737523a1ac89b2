Sample switches at the slow corner
==================================

The second full sign-off run gave a residual FPN of 4.2 mV at 10 nA at ss, 1.62 V and 0 C in fast mode, against 3 mV. A probe of the two extreme samples showed that the dark read had not settled within its 1 us. The transmission gates S1, S2 and S3 were standard nfet_01v8 and pfet_01v8 devices, and with col near 0.78 V both halves of S2 had only 0.8 V of gate drive against thresholds near 0.6 V, so the top plate of C_dark lagged col by 16 to 18 mV late in phi2. The lag depended on where each pixel left col, so it did not cancel.

Fix: the three switches are low-threshold devices (nfet_01v8_lvt W 1 L 0.15, pfet_01v8_lvt W 2 L 0.35, the shortest that the kit models). Twenty fixed-seed samples then give 0.63 and 0.91 mV at ss_cold and 0.99 and 1.22 mV at ff_hot (signoff sim of fpn at each corner). The follower load units were also widened to W 4 L 2, in logpv_sample_hold and in the matching diode of logpv_bias, so that the load stays saturated with col at 1.24 V.
