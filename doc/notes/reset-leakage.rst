Reset switch leakage
====================

The nfet_g5v0d10v5 reset switch at L 1 leaked 4 pA at ff and 70 C, which is 40 % of the smallest photocurrent and bends the low end of the log law. At L 4 and W 0.42 its off current is 0.2 to 0.3 pA there, and it still pulls pd from the 10 nA level to within 1 mV in about 35 ns.
