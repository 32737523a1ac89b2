Output movement inside the valid window
=======================================

The frame bench, changed to report the largest move of out through each valid window, gave +2.0 to +2.2 mV at ff, 1.98 V and 70 C in slow mode, and +0.9 to +1.2 mV at tt, against the 2 mV band (signoff sim of frame at each corner and mode, on the schematic). In slow mode valid rises five cycles before phi3 falls, so the fall of phi3 lies inside the window. With drk near 0.4 V the pfet of S3 is barely on, and the channel of its nfet (W 1 L 0.15) leaves about 1 fC on drk when it opens. That charge can only leave through C_dark into x, so the OTA moves out by q / C_f, and it takes about 2 us to do so in slow mode.

Fix: a dummy nfet_01v8_lvt of the kit's minimum width (W 0.42 L 0.15, near half of S3's nfet), with drain and source on drk and its gate on phi3_n, takes up the channel charge as it turns on. The dummy is off while S3 conducts, so settling is unchanged.

The first drawing of logpv_sample_hold then moved out by -3.34 mV at ss, 1.62 V and 0 C in slow mode, with the cell extracted. In the valid window drk floats on C_dark, and during the next row's phi1 col and sig swing to the next pixel's signal. Deleting single capacitors from the extracted netlist showed the paths: col to drk (1.11 fF, about 1.0 mV), drk to sig (3.09 fF, about 1.05 mV) and sig to x (1.25 fF, about 0.45 mV). The redrawn cell takes drk straight up from single contacts on S2 and S3 to a metal4 track, mirrors one C_sig column so that x's edge meets vss rather than sig, and hangs two vss metal4 shields between the plate buses. The three couplings are now 0.33, 0.49 and 0.05 fF, and the frame bench gives at most -1.32 mV at every corner and mode (signoff sim of frame on signoff/column.toml). The window figure is kept as the project's own row valid_hold.
