Row-to-row memory at ss_cold
============================

The row-order bench reads the seven transfer rows in ascending, descending and alternating order and compares each read with the ascending read at the same photocurrent. At tt the largest difference was 1.80 mV and at ff_hot 1.02 mV, but at ss_cold in fast mode a 10 pA row read just after a 10 nA row differed by +3.63 mV, and in descending order the 10 pA row, read last after 31.6 pA, by +2.17 mV (signoff sim of row_order at each corner, sample-and-hold, FPN stage, OTA and bias generator extracted, pixel from its schematic).

Cause: two parts were found. Between rows col holds the last dark level, while C_sig holds the crowbar level of the previous row, halfway between its signal and its dark level. At phi1, S1 shares the two, so col starts higher after a bright row. The selected follower then moves its source to the 10 pA level, and its gate capacitance carries part of that swing onto the floating pd, where a 10 pA diode keeps it through the 1.5 us of a fast phi1. The second part is the auto-zero, which in fast mode has not quite settled from the previous row's output when phi2 falls (Attempts, below).

The row was not mended. A larger pd capacitor would divide the kick but would push the log settling after reset at ss past the 5 ms frame. Sharing col with C_sig during evaluation would change the readout gain with the column's capacitance. row_memory stays open in signoff/pending.

Attempts
--------

Three runs at ss_cold in fast mode looked for the part of each cause, outside CI.

- The row-order bench itself (signoff sim of row_order at ss_cold, fast, on commit 3035535): the 10 pA read differs by +3.63 mV after a 10 nA row in alternating order and by +2.17 mV read last in descending order.
- A copy of the bench in which the park row was selected with phi1 for the first three cycles of every row, and the pixel's select delayed by those three cycles, so that col and C_sig start every signal read from the park's dark level: the descending 10 pA read moved from +2.17 to +1.63 mV. That run was stopped before its alternating order finished, because its park pulses also overlapped the frame's own park. The start level of col is therefore only part of the memory.
- The bench with x and out printed at the end of every auto-zero: x at the end of phi2 follows the previous row's output, 0.89977 V after the park and 0.89943 V after the 10 nA row in ascending order, and 0.89965 V after the 10 nA row against 0.89957 V after the 31.6 pA row in descending order. In fast mode phi2 lasts 1 us, and the OTA in unity feedback has not quite settled from the previous row's output. An error on x at the end of auto-zero reaches out multiplied by 1 + C_dark / C_f, about 3.25, so the 0.2 mV between the two 10 pA reads of descending and ascending order gives about 0.65 mV of the 2 mV. In slow mode phi2 lasts 10 us and every slow read met the row.

Both parts need a change of the row timing (a park step before each signal read, or a longer fast phi2) or more current in the OTA's fast mode, where 13.8 uA of the 16 uA limit is already used.
