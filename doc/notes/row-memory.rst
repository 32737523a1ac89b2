Row-to-row memory at ss_cold
============================

The row-order bench reads the seven transfer rows in ascending, descending and alternating order and compares each read with the ascending read at the same photocurrent. At tt the largest difference was 1.80 mV and at ff_hot 1.02 mV, but at ss_cold in fast mode a 10 pA row read just after a 10 nA row differed by +3.63 mV, and in descending order the 10 pA row, read last after 31.6 pA, by +2.17 mV (signoff sim of row_order at each corner, sample-and-hold, FPN stage, OTA and bias generator extracted, pixel from its schematic).

Cause: between rows col holds the last dark level, while C_sig holds the crowbar level of the previous row, halfway between its signal and its dark level. At phi1, S1 shares the two, so col starts higher after a bright row. The selected follower then pulls its source down to the 10 pA level, and its gate capacitance carries part of that swing onto the floating pd, where a 10 pA diode keeps it through the 1.5 us of a fast phi1.

Not mended. A larger pd capacitor would divide the kick but would push the log settling after reset at ss past the 5 ms frame. Sharing col with C_sig during evaluation would change the readout gain with the column's capacitance. A fix needs a step that brings C_sig to col's level before each phi1 while the pixel is not yet selected, which is a change of the sequencer's row timing. row_memory stays open in signoff/pending.
