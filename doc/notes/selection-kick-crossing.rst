Selection kick at the sf crossing
=================================

The crossings run (make crossings, with the three drawn cells extracted) gave a selection kick of 6.58 mV at sf, 1.62 V and 70 C in fast mode, against the 6 mV budget, and 5.81 mV at ss, 1.62 V and 0 C with low capacitors. Every specification row still held there. A fast pfet follower at 70 C carries a larger inversion charge under the fast-mode load, and the kick is that charge shared with the pd capacitance, so the corner with a fast pfet and a slow select nfet, and the one with thin MIM, are the worst.

Fix: the MIM on pd grows from 5 x 5 um to 5.75 x 5.75 um (about 73 fF). The transfer bench then gives 5.24 mV at sf, 1.62 V, 70 C and 4.64 mV at the low-capacitor ss crossing (signoff sim of transfer at those crossings, fast mode). The log response after reset at 10 pA takes about 20% longer, still well inside the 5 ms frame, and log_deviation at ss_cold moves from 1.28 to 1.36 mV.
