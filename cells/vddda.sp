.include ota.sp
.include dda.sp

.subckt vddda inp inn z zc n p w fb itail ibias vcn vcp vdd vss
xota inp inn z zc itail vcn vcp vdd vss ota
xdda z n p w fb ibias vcn vcp vdd vss dda
.ends vddda
