Column settling in the model's readout gain
===========================================

The first model bench fitted the readout gain G from the readout alone, with col driven by an ideal source to known signal and dark levels. At tt the model then read up to 3.1 mV below the transistor transfer in fast mode, the gap growing with light, while slow mode stayed within 0.5 mV. The transfer's waveforms showed the cause: after a 0.4 V signal, col is still 2 mV above its dark level when the 1 us fast-mode dark read ends, because the follower's last approach to the dark level has a time constant near 0.2 us. The signal read settles within 0.2 mV. The lost share of the signal is about 0.5% of it, so it grows with the photocurrent.

Fix: the readout block is read through a selected pixel whose pd is driven to known levels by a source, with the load, the 1 pF column capacitance and the row timing of the transfer bench (benches/model_readout.sp). G is then fitted against the follower's static signal, so it carries the column's settling in each mode. The model bench gave 1.33 mV at tt, 2.06 mV at ss_cold and 0.88 mV at ff_hot after the change, against the specification's 5 mV.
