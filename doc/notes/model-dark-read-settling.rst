Column settling in the model's readout gain
===========================================

The first model bench fitted the readout gain G from the readout alone, with col driven by an ideal source to known signal and dark levels. At tt the model then read up to 3.1 mV below the transistor transfer in fast mode, the gap growing with light, while slow mode stayed within 0.5 mV. The transfer's waveforms showed the cause: after a 0.4 V signal, col is still 2 mV above its dark level when the 1 us fast-mode dark read ends, because the follower's last approach to the dark level has a time constant near 0.2 us. The signal read settles within 0.2 mV. The lost share of the signal is about 0.5% of it, so it grows with the photocurrent.

Fix: the readout block is read through a selected pixel whose pd is driven to known levels by a source, with the load, the 1 pF column capacitance and the row timing of the transfer bench (benches/model_readout.sp). G is then fitted against the follower's static signal, so it carries the column's settling in each mode. The model bench gave 1.33 mV at tt, 2.06 mV at ss_cold and 0.88 mV at ff_hot after the change, against the specification's 5 mV. The fast dark read's last settling also moves by up to 1 mV with ngspice's maximum step, so the readout and kick decks then took the transfer bench's print and maximum steps (100 ns and 2 us), and the bench gave 0.67 mV at tt, 1.12 mV at ss_cold and 0.55 mV at ff_hot (signoff sim of the model bench at each corner on commit 0d57300).
