ADC sampling in the valid window
================================

The ADC bench switches an empty 4 pF capacitor onto out through 1 kohm two cycles after valid rises, on a 10 pA row, and compares the capacitor's voltage as the switch opens with out of the same read with no ADC. With valid rising 110 cycles into a slow phi3, the slow read was 163 mV low at tt, 140 mV at ss_cold and 198 mV at ff_hot after 11 us, while every fast read lay within 0.61 mV. With the switch held closed to the end of the window and 8 pF, the slow error did not decay to zero but stopped at -207 mV at tt, -178 mV at ss_cold and -251 mV at ff_hot (signoff sim of adc and adc_settle with the benches and row timing of commit 3484ad2).

Cause: in slow mode valid rose five cycles before phi3 fell, so the sample began while S3 still joined C_sig and C_dark. The capacitor pulls out down, and C_f carries the step onto x and, across C_dark, onto the joined top plates. When phi3 falls before out has recovered, C_sig and C_dark part with a share of charge that belongs to the disturbed state, and the OTA then restores x with out shifted for the rest of the window. The last row of a frame had the same hazard at its end, because its valid stayed high until the park phi2, one gap after phi3 falls at the next frame's start.

Fix: valid rises as phi3 falls in both modes (115 cycles into a slow phi3, as the 11 of a fast one), and falls as phi3 falls at a frame's start as well as at phi2 and at a speed change. The sequencer's checker fails a valid that is high across a fall of phi3. With this timing the same slow reads lie within -0.14 to -0.45 mV at 11 us, and valid_hold is at most -1.26 mV (signoff sim of adc and frame on commit aa631e5).

What is left is slewing. The OTA can drive out with at most its tail current, about 0.6 uA in slow mode and 5 uA in fast mode, so the shortest sampling time grows by about 2 us per pF in slow mode at ff_hot (doc/datasheet.rst). The last row of a frame recovers more slowly again, because phi3 stays high after it and x carries C_dark and C_sig in series, which lowers the feedback factor.

Attempts
--------

Two scratch copies of logpv_bias (schematic only, the other four cells extracted) added one nfet_01v8 W 1 from vbp to vss with its gate on iref, beside the slow master, which raises every OTA current in slow mode and a few percent in fast mode. At L 8 the slow supply current rose from 1.96 to 2.51 uA at tt, past the 2.5 uA limit. At L 16 it rose to 2.25 uA, and with the new valid timing the shortest slow times with 4 pF at ff_hot became 8.25 us for the rows (from 9.58 us) and 12.6 us for the last row (from 14.6 us), while 8 pF still ended a slow row's window 1.3 mV low at ff_hot. settle_slow, stability and valid_hold stayed met (4.03 us, 83.9 degrees and -1.22 mV at worst over the three corners). The bias generator is unchanged, since the gain is about 15% for 0.29 uA.
