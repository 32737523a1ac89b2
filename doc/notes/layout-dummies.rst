Dummies and guard rings in the drawn cells
==========================================

LVS drops a dummy transistor only when its gate, source and drain all lie on one net. A dummy at the end of the OTA's fold-source row that shared its end strip with a fold net stayed in the extracted netlist and failed LVS. Every dummy is therefore drawn on its own diffusion with gate, source and drain on the rail.

The kit's MOS generator gives contact spacing (ct.2) and metal1 width (m1.1) errors at the corners of a guard ring when contacts are asked for on its bottom side as well as on its left and right sides. The sample-and-hold's load dummies leave out the bottom contacts and strap each dummy's gate to its source strip on metal1 instead. With its top gate contact turned off (topc 0), the generator also moves the channel up by 0.155 um in an nfet and 0.18 um in a pfet, which the sample-and-hold script allows for.
