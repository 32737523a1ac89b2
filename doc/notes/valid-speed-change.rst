Valid across a speed change
===========================

The sequencer changes fast_q at the frame boundary, while phi3 still holds the last row of the previous frame, and valid stayed high until the park phi2 of the next frame. In the bench around the column model (tt parameters of the model bench) the output of that row, a 10 nA pixel read in fast mode, moved by -3.6 mV as the bias settled in slow mode, although its read lay within 0.004 mV of the model's law as valid rose. The OTA's offset was stored at the old bias, so the same move is expected of the transistors.

Fix: valid also falls on the clock at which fast_q changes, so no valid window spans a change of speed. The sequencer's checker now fails a valid that is high across a speed change, and accepts valid falling there.
