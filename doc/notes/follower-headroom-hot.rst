Follower headroom at the fast hot corner
========================================

The first full sign-off run gave a residual FPN of 4.2 mV at 10 pA and 6.1 mV at 10 nA at ff, 1.98 V and 70 C in slow mode, against 3 mV. The two rows were uncorrelated, so the spread came from each pixel. With the follower at L 0.35 and the load at 0.3 uA, the dark read (pd on vss) left col at only 0.13 to 0.18 V there. The follower then worked with 0.15 V across it, its current depended on its drain voltage, and the source-gate voltage differed between the signal and the dark read by 19 to 27 mV, varying with mismatch.

At L 1 the follower stays saturated and the FPN falls under 1 mV, but its larger gate lifted pd by up to 22 mV at selection. The chosen follower is L 0.5, with the drain switch at L 1 and about 55 fF on pd. Twenty fixed-seed samples at ff_hot then give 0.92 and 1.15 mV, and the selection kick stays under 5.4 mV at every corner (signoff sim of fpn and transfer at each corner).
