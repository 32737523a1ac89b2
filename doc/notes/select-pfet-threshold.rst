Select pfet with a standard threshold
=====================================

The select pair of logpv_pixel first used a pfet_01v8 with its body on vdd. At ss, 1.62 V and 0 C its body effect leaves it almost off across the upper signal range (0.96 to 1.13 V), and the nfet of the pair is off there too, so the pair dropped 20 to 160 mV even at a width of 10 um.

Fix: the pfet of the pair is a pfet_01v8_lvt of W 5, L 0.35, still in its own n-well on vdd. Its drop at ss is 3 to 5 mV, and it differs by under 1 mV between the dark level and the brightest signal in both modes, as found in a DC sweep of the pair with the load current.
