Drawn pixel: select-pair fingers and the selection kick
=======================================================

The first drawing of logpv_pixel had the select pfet as four fingers of 1.25 um and the select nfet as two devices of 1.5 um. LVS merged them into W 5 and W 3 as in the schematic, and log_slope held (67.1 and 65.9 mV/decade at tt). But the selection kick of the transfer bench went from +0.94 mV (slow) and +2.89 mV (fast) on the schematic to -6.29 and -4.37 mV with the pixel extracted, outside the 6 mV budget in slow mode (signoff sim of transfer on signoff/column.toml at tt).

Edits of the extracted netlist, simulated through a cell's `extracted` key, showed the cause. With the fingers merged back into one 5 um pfet and one 3 um nfet, and every wiring capacitor kept, the kick was +0.94 mV again. The pfet alone merged gave +1.77 mV. The kit's models are binned by finger width, so a 1.25 um finger of the lvt pfet is another device than a 5 um one, as for the Pclm error in multi-finger-models.rst. The wiring onto pd was a smaller part: without pd to s (0.39 fF) the kick rose by 1.0 mV, without pd to drain (0.13 fF) by 1.3 mV, and without pd to sel, sel_n and rst by 0.6 mV.

Fix: both select devices are single fingers, as in the schematic. They lie turned on their side at the pixel's left, the pfet above the nfet, which keeps the band of devices 4.23 um high. The transfer bench then gives these selection kicks (signoff sim of transfer on signoff/column.toml):

======== ============ ============
corner   slow (mV)    fast (mV)
======== ============ ============
tt       1.98         4.13
ss_cold  3.36         4.88
ff_hot   2.71         5.85
======== ============ ============

These are about 1 mV above the schematic's figures. The drawn s and col carry 7.3 and 5.9 fF of wiring and well against the 1 fF that the schematic estimated for each, and in the first drawing cutting s back to 1 fF lowered the kick by 1.5 mV, and col by 1.0 mV. At ff_hot in fast mode the kick is 0.15 mV inside its budget. The crossings, where the schematic gave 5.24 mV at sf, 1.62 V, 70 C in fast mode (selection-kick-crossing.rst), were later run with the drawn pixel, and the follower was redrawn for them (Drawn pixel: selection kick at the crossings).
