Sample-and-hold in the readout strip
====================================

logpv_sample_hold was 68 um wide, set by its six columns of MIM units side by side. To fit the 50 um strip the array, with a vss dummy column added at each end, is drawn in a cell of its own and placed upright above the switch row, and the switch row moves 10 um to the left under it. Two faults came up on the way, both caught by LVS.

- With the switch row at x = -2 um, gate risers of the switch row fell on the same x as risers of the logic row below it, and the metal1 lines joined phi2 and phi2_n. The row starts at -0.8 um, where no riser of one row meets one of the other.
- The metal4 drop from the upright sig bus to the switch channel ran past the end of the array, where the first dummy column's top-plate strap came down to within its width, and sig shorted to vss. The strap now ends 0.4 um clear of the drop.
