Row-to-row memory in fast mode
==============================

The row-order bench reads the seven transfer rows in ascending, descending and alternating order and compares each read with the ascending read at the same photocurrent (row_memory, within 2 mV). With a fast row of 15 signal and 10 dark cycles it missed at ss_cold: a 10 pA row read just after a 10 nA row differed by +3.52 mV, and the 10 pA row read last in descending order by +2.06 mV. Slow mode, tt and ff_hot met the row.

Where the memory sits
---------------------

benches/row_nodes.sp prints col, the selected pixel's s and pd, sig, drk, vbp_load, x and out at the end of each phase of the 10 pA read, in each order (configuration studies/row_memory.toml, outside CI, `signoff sim studies/row_memory.toml row_nodes --corner ss_cold --at fast=1`, every cell extracted). The 10 pA row stands in slot 1 of the ascending order (after the park), in slot 7 of the descending order (after 31.6 pA) and in slot 2 of the alternating order (after 10 nA). Levels in V, at ss_cold in fast mode with the old timing:

============ ============ =========== =========== =========== =========== ===========
order        sig, drk     pd          sig         col         x           out
             before phi1  end phi1    end phi1    end phi2    end phi2    evaluation
============ ============ =========== =========== =========== =========== ===========
ascending    0.7923       0.325259    1.10256     0.792492    0.899772    0.554557
descending   0.9624       0.325246    1.10288     0.794127    0.899573    0.556640
alternating  1.0257       0.325257    1.10298     0.795193    0.899445    0.558077
============ ============ =========== =========== =========== =========== ===========

The readout gives out = vcm - G (sig - drk) - (1 + G) dx, where dx is the error of x at the end of the auto-zero and G = 1.125, so each node's part of the miss is:

=========================================== ============ =============
node                                        descending   alternating
=========================================== ============ =============
pd at the end of phi1 (selection kick)      0.00 mV      0.00 mV
vbp_load                                    0.00 mV      0.00 mV
sig at the end of phi1 (times -G)           -0.36 mV     -0.47 mV
drk at the end of phi2 (times G)            +1.92 mV     +3.18 mV
x at the end of phi2 (times -(1 + G))       +0.43 mV     +0.70 mV
sum                                         +1.99 mV     +3.41 mV
measured                                    +2.08 mV     +3.52 mV
=========================================== ============ =============

The kick left on pd is the same in every order to 0.013 mV, because it depends on s's start and end levels and not on col's. The node that carries the previous row is C_dark's top plate. The crowbar leaves drk at the previous row's mid level (0.79 V after the park, 1.03 V after a 10 nA row). At phi2, S2 joins it to col, and the selected follower must pull col and C_dark down to the dark level. Near the end that follower runs at the load current, and col and C_dark settle with a time constant of about 0.27 us, so the 1 us dark read left 1.6 to 2.7 mV that depended on the previous row's light. The tail of drk also pulled x through C_dark at the end of the auto-zero, which is the x part. The earlier explanation, col's start level at phi1, accounts only for the smaller sig part.

Fix
---

The fast row is now 20 signal and 16 dark cycles (5.0 us a row instead of 3.9 us), in the sequencer, its checker, benches/row_timing.spice and the model's testbenches. Slow mode keeps its timing. Each attempt was a run of row_order at ss_cold in fast mode (`signoff sim`) with the timing of benches/row_timing.spice changed. The first tried two dark-read lengths side by side:

========================== ================================================================
fast timing                largest difference from the ascending read
========================== ================================================================
15 signal, 13 dark         +1.28 mV (10 nA read after the park)
15 signal, 16 dark         +1.84 mV (10 nA read after the park)
18 signal, 14 dark         +0.76 mV (10 pA read after 10 nA)
20 signal, 16 dark         -0.31 mV at ss_cold, +0.19 mV at tt, +0.13 mV at ff_hot
========================== ================================================================

With the dark read lengthened alone, the 10 nA read in the first slot became the worst. After the park, col and C_sig both start at the dark level and the load current must lift them the whole way to the 10 nA signal, so the signal read needs more time too. Its part had partly cancelled the dark read's part with the old timing. With 20 and 16 cycles every read of every order lies within 0.31 mV of the ascending read, inside the design target of 0.5 mV. The node table with the new timing shows col at the end of phi2 within 0.18 mV and x within 0.015 mV across the three orders.
