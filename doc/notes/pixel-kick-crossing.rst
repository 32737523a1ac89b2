Drawn pixel: selection kick at the crossings
============================================

The follower of logpv_pixel is a pfet_01v8_lvt of W 0.42 and L 0.5 in its own n-well, tied to its source s. Between reads the drain switch is open, but at 70 C the follower and the drain switch still leak, so s falls from its dark level to about the level of pd within 2 ms of the frame. At the next selection s rises again by about 0.74 V (0.10 to 0.84 V at sf, 1.62 V, 70 C), and every capacitance from pd to s lifts the floating pd by its share of that step.

Failing case
------------

With the first drawing of the pixel the transfer bench missed the 6 mV budget of selection_kick at three crossings of the corners in fast mode (signoff sim of transfer on crossings/crossings.toml, for example ``signoff sim crossings/crossings.toml transfer --corner sf_1v62_70c --at fast=1``):

======================== ==========
crossing                 fast (mV)
======================== ==========
sf_1v62_70c              7.83
ss_1v62_0c_passive_low   6.14
ff_1v62_70c              6.05
======================== ==========

Cause
-----

The follower was drawn with the generator's guard ring, so its n-well (on s) covered the whole ring, gate contact included. The extracted pixel had 0.34 fF from pd to s, nearly all of it from the gate poly, its contact and the pd wire over that well. Edits of the extracted netlist at sf_1v62_70c showed the share of each part:

- With pd to s cut from 0.34 to 0.05 fF the kick fell from 7.83 to 5.42 mV.
- With the rest of the wiring on s (to col, drain, vdd and vss, 6.6 fF) cut to 0.8 fF the kick stayed at 7.83 mV.

The length of the s route therefore does not set the kick at the hot crossings, because s is drained to the same floor whatever its capacitance. The wiring that counts is the coupling from pd to s.

Fix
---

The follower is drawn without a guard ring and flattened into the pixel. Its n-well is cut back to 0.18 um beyond the diffusion on the gate side and is tied to s by a single n-tap beside the source strip. The gate contact stands 0.6 um off the diffusion, outside the well, so that the gate stub and the pd wire lie over the substrate (vss). Device sizes, the pd MIM (5.75 x 5.75 um), the cell outline and the window are unchanged. The s route was left as drawn, since its length did not move the kick.

After the fix the extracted pd to s coupling is 0.084 fF and the wiring on s falls from 7.3 to 6.2 fF. The transfer bench gives these selection kicks (signoff sim of transfer on crossings/crossings.toml and on signoff/column.toml):

======================== ============== ============== ============== ==============
case                     slow before    slow after     fast before    fast after
======================== ============== ============== ============== ==============
sf_1v62_70c              5.26           3.72           7.83           5.71
ss_1v62_0c_passive_low   4.17           2.91           6.14           4.56
ff_1v62_70c              2.95           2.19           6.05           4.68
tt                       1.98           1.41           4.13           3.19
ss_cold                  3.36           2.36           4.88           3.63
ff_hot                   2.71           2.05           5.85           4.59
======================== ============== ============== ============== ==============

log_slope at the three crossings stays between 56.6 and 71.8 mV/decade, and the faulty follower well (tests/faults/follower_well.patch, now on the tap's connection) still passes LVS with the follower's body on vss. At sf_1v62_70c in fast mode the kick is 0.29 mV inside its budget. What remains is mostly the follower's own gate capacitance to s and 0.07 fF from the gate poly at the edge of the well, which the well's enclosure of the diffusion fixes.
