* biquad response at each of the 32 f0 codes, q = 1
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include dut.sp
.param vdd=1.2 vagnd=0.6 iref=50n
.options method=gear reltol=1e-4

vsup vdd 0 {vdd}
vin src 0 dc {vagnd} ac 1

* samplers tracking
vclk clk 0 {vdd}
vclkb clkb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = 0
while code < 32
  alterparam code = $&code
  reset
  ac dec 100 100 10k
  set number = $&code
  set file = code{$number}.txt
  wrdata $file v(bp)
  let code = code + 1
end
.endc
.end
