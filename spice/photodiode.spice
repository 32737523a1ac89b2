* bench photodiode: p+/n-well junction, anode on pd, cathode (n-well) on vss
.subckt photodiode pd vss iph=10p
dph pd vss photodiode_pn
cj pd vss 10f
* photocurrent leaves the cathode and enters the anode, lifting pd
iph vss pd {iph}
.model photodiode_pn d is=1e-15 n=1 xti=3 eg=1.11 tnom=27
.ends
