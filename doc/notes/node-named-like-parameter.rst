Node named like a parameter
===========================

In the first 64-row harness every row driver was unpowered. ngspice turns a node named like a .param (vdd) into a brace expression once it stands beyond the 99th node of an instance line. Supplies and inputs now come first in every long port list (logpv_drive_column, logpv_column).
