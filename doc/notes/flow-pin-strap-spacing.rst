Flow pins beside the edge strap
===============================

After valid was changed to fall with a speed change, the sequencer's flow left nine met3 spacing violations that the router could not clear. Each lay between an output pin on the right edge of the die and the via stack under the last met4 strap of the kit's grid, which sat at the core's right edge with only 1.3 um of margin to the die edge. The earlier netlist had routed clean only because its pins happened to fall between the stacks.

Fix: CORE_MARGIN of 4 um in flow/config.mk keeps the edge pins clear of every strap's via stack, and the flow routes with no violation.
