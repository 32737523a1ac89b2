Start state of the model's kick transient
=========================================

The first kick transient reset a 10 pA pixel, brought its pd back to the open-circuit level through a switch from an unselected twin, and selected it 4 us later. It gave 4.37 mV at the end of phi1 in fast mode and 2.71 mV in slow mode at tt, where the transfer bench reads 2.89 and 0.94 mV. The follower's source s had not had the frame in which it drifts between reads, and the kick depends on the level that s starts from.

Fix: benches/model_kick.sp reads the 10 pA row in the first slot after the park, from the operating point, where pd and s sit at their levels after a long time unselected. The idle bench shows that such a first read lies within 0.2 mV of the read one frame later. The kick then came to 2.74 mV in fast mode and 0.73 mV in slow mode at tt. The same run resets a 10 nA row and takes C_pd from its pd's rise over the next 0.4 us, where the diode's own current is still negligible.
