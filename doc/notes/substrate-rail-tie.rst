Substrate rail joined only through the substrate
================================================

In the OTA redrawn for the 50 um readout strip, the vss rail between the bottom mirror and the tail rows carries the mirror's sources and the upper tail row's sources but touches no other vss metal. The netlists matched, yet signoff's LVS failed on the first tail finger, whose source reached the rest of vss only through the substrate taps. Every substrate rail of the OTA now has its own via stack up to the vss metal5 shield, which joins them in metal.
