Column line pulled up by load leakage
=====================================

Between frames col floats, since no row is selected and the load is off. With a minimum-length transmission gate switching the load, its off current at ff and 70 C pulled col to 1.86 V within a 5 ms idle. The select pair then pulled s up with col, and the next read showed a kick of minus 150 mV on pd.

Fix: the load switch devices are 1 um long, which keeps col near the dark level during the idle, and the sequencer parks col at the dark level before each frame with a dummy row whose follower gate is on vss. The idle bench reads a 10 pA row straight after the operating point, where col, s and x sit at their leakage levels, and the row idle_read holds that read within 5 mV of the next one.
