* low-pass distortion, 50 mV peak at 200 Hz, code 16, q = 1
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include dut.sp
.param vdd=1.2 vagnd=0.6 iref=50n
.options method=gear reltol=1e-4

vsup vdd 0 {vdd}
vin src 0 dc {vagnd} sin({vagnd} 50m 200 0 0 0)

* samplers tracking
vclk clk 0 {vdd}
vclkb clkb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5u 30m 0 5u
wrdata thd.txt v(lp)
.endc
.end
