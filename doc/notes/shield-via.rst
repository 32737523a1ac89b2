Floating light shield
=====================

The first metal5 sheets of logpv_sample_hold and logpv_fpn were tied to vss by a via4 drawn 0.8 um square, the size of the cut. Magic's via4 is the contact area with its metal4 surround, at least 1.18 um wide, so no cut was written and the sheet extracted as a net of its own. LVS still matched, because the sheet holds no device, but every line under it then coupled through the sheet to every other, and valid_hold read -6.5 mV at tt in slow mode (frame bench, sample-and-hold and FPN stage extracted).

Fix: the via4 is drawn 1.2 um square after the sheet, since paint laid over a contact replaces it. scripts/light_shield.py now traces every metal5 net down the via stack and fails one that does not reach a vss label, so a floating sheet no longer passes the shield check. With the sheet on vss, valid_hold read -0.92 mV at the same corner.
