Fold source headroom at the slow corner
=======================================

With the vbpc diode of the bias generator at L 8, the fold sources of the OTA kept only 0.07 V across them at ss in slow mode, so they left saturation and the output-side current collapsed. The vbpc diode is now L 16 and the cascodes W 20, which leaves 0.13 to 0.39 V across the fold sources over the corners.
