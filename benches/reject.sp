* rejection of agnd and supply ripple at the four outputs, each taken about agnd, code 16, q = 1
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include dut.sp
.param vdd=1.2 vagnd=0.6 iref=50n
.options method=gear reltol=1e-4

vsup vdd 0 dc {vdd} ac 0

* the source of the input rides on the agnd source, so an ideal section moves every output with agnd
vin src agnds dc 0

* samplers tracking; the clock's high level is the supply, as its driver's would be
vclk clk vdd 0
vclkb clkb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* agnd ripple, applied at the chip's 0.6 v reference ahead of its 1 kohm
alter @vagnd[acmag] = 1
ac dec 50 10 100k
wrdata reject_agnd.txt v(lp) v(bp) v(hp) v(notch) v(agnd) v(agnds)

* supply ripple alone
alter @vagnd[acmag] = 0
alter @vsup[acmag] = 1
ac dec 50 10 100k
wrdata reject_vdd.txt v(lp) v(bp) v(hp) v(notch) v(agnd) v(vdd)
.endc
.end
