Mirror ratios of wide single devices
====================================

The first OTA and bias generator scaled currents with single devices of different widths. Narrow-width effects in the kit models gave PMOS ratios of 8 to 10 where 28 was drawn, so the fold sources carried less than the tail and the input-side fold node collapsed to 0.03 V during evaluation.

Fix: every ratio is made of repeated unit devices (xschem vector instances, which netlist as separate devices with no multiplier). The fold sources carry 5.4 uA against the 5 uA tail in fast mode.
