Loop gain lost in solver noise
==============================

With logpv_ota extracted and the other two drawn cells as schematics, the stability bench at ss, 1.62 V and 0 C gave no value for the slow evaluation loop: above about 3 kHz the loop gain swung between +2 and +29 dB and the phase jumped by hundreds of degrees, so the unity-gain measure failed. The operating point agreed with the schematic's within a few mV. The loop is broken with a 1e12 H inductor and driven through a 1 F capacitor, and the default sparse solver keeps too little precision for those values.

Fix: the deck runs the AC analysis with KLU (.options klu). The same deck then gives a clean curve and 87.6 degrees. The bench has no .noise analysis, where KLU is known to fail.
