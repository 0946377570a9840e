* biquad small-signal response at code 16, every q code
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
ac dec 100 10 100k
wrdata ac.txt v(lp) v(bp) v(hp) v(notch)

* each q code by its source values alone, so that the operating point starts from the last one;
* after alterparam and reset it was lost in one mismatch sample at q = 3. The all-pass is on from
* here, so its output is read at every q code; its path adds only gate load to bp and notch
let supply = @vsup[dc]
set supply = $&supply
alter @vapon[dc] = $&supply
foreach setting 0 1 2 3
  let high = floor($setting / 2) * $supply
  let low = ($setting - 2 * floor($setting / 2)) * $supply
  alter @vq1[dc] = $&high
  alter @vq0[dc] = $&low
  ac dec 100 10 100k
  set file = ac_q{$setting}.txt
  wrdata $file v(bp) v(ap)
end
.endc
.end
