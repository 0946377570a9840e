* start-up from a 10 us supply ramp, code 16, q = 1
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include dut.sp
.param vdd=1.2 vagnd=0.6 iref=50n
* the kit's mos models have no newton limiting, so a step that runs into a buffer's start-up slew
* (a fold node rising 0.6 v in 0.4 us) drives its iterates to hundreds of volts and nan, and ngspice
* retries every smaller step from that nan; trtol = 1 keeps the truncation error at its own size, so
* the step shortens as the slew builds up instead of the run stopping
.options method=gear reltol=1e-4 trtol=1

vsup vdd 0 pwl(0 0 10u {vdd})
vin src 0 dc {vagnd}

* samplers tracking
vclk clk 0 pwl(0 0 10u {vdd})
vclkb clkb 0 0

.param reframp=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2u 10m 0 1u uic
let idd = -i(vsup)
wrdata startup.txt v(lp) v(bp) v(hp) v(notch) idd
.endc
.end
