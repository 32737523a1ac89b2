Multi-finger devices stop the simulation
========================================

Devices drawn with nf above 1 stopped ngspice with a fatal "Pclm negative" error, because the model bin is chosen by the total width while each finger is narrow. Every device is now drawn with nf 1, and wider devices are repeated units.
