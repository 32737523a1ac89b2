FPN bench operating point
=========================

The FPN bench starts between frames, with phi3 high and phi1 and phi2 low. x is then held only by C_dark, C_f and the open auto-zero and park switches, so its operating point rests on switch leakage. Every mismatch sample needed gmin stepping, and at tt in slow mode sample 8 failed dynamic gmin, true gmin and source stepping and reached its operating point only through ngspice's transient fallback. An operating point of the same deck with x held at vcm converged at once, while holding col, the hold nodes or the followers' sources did not help.

Fix: benches/fpn.sp sets .ic on x at vcm, so every sample starts from the same solution. The park at the start of the first frame samples x again during its phi2, so the reads are not changed by the start value.
