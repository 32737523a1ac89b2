Crowbar switch injection inside the valid window
================================================

The frame bench, changed to report the largest move of out through each valid window, gave +2.0 to +2.2 mV at ff, 1.98 V and 70 C in slow mode, and +0.9 to +1.2 mV at tt, against the 2 mV band (signoff sim of frame at each corner and mode, on the schematic). In slow mode valid rises five cycles before phi3 falls, so the fall of phi3 lies inside the window. With drk near 0.4 V the pfet of S3 is barely on, and the channel of its nfet (W 1 L 0.15) leaves about 1 fC on drk when it opens. That charge can only leave through C_dark into x, so the OTA moves out by q / C_f, and it takes about 2 us to do so in slow mode.

Fix: a dummy nfet_01v8_lvt of half the width (W 0.5 L 0.15), with drain and source on drk and its gate on phi3_n, takes up the channel charge as it turns on. The same probe then gave at most 0.8 mV of movement at every corner and mode (worst at ss, 1.62 V and 0 C in slow mode), with the settle rows unchanged, since the dummy is off while S3 conducts. The window figure is kept as the project's own row valid_hold.
