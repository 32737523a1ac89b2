Auto-zero non-overlap race
==========================

In logpv_fpn the switch that parks the far plate of C_f on vcm opened only about 70 ps after the auto-zero switch. In one mismatch sample the order reversed, the charge of the auto-zero switch landed on C_f, and the output moved by 1.8 mV (4.8 mV with a W 4 auto-zero switch). A long-channel delay inverter now opens the park switch 0.54 ns after the auto-zero switch.
