* low-pass distortion and gain against input amplitude and frequency, code 16, q = 1
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include dut.sp
.param vdd=1.2 vagnd=0.6 iref=50n
.param amplitude=50m freq=200
.options method=gear reltol=1e-4

* the control section reads the tone from these to size its sweeps
.csparam amplitude={amplitude}
.csparam freq={freq}

vsup vdd 0 {vdd}
vin src 0 dc {vagnd} ac 1 sin({vagnd} {amplitude} {freq} 0 0 0)

* samplers tracking
vclk clk 0 {vdd}
vclkb clkb 0 0

* 10 ms of settling, then four periods; the step is that of the thd bench at 200 Hz and of the
* lp1k bench at 1 kHz, so their 50 mV figures can be compared
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "amplitude freq" > tone.txt
echo "$&amplitude $&freq" >> tone.txt

let low = 0.99 * freq
let high = 1.01 * freq
ac lin 3 $&low $&high
wrdata range_ac.txt v(lp)

let step = 1 / (500 * freq)
if step gt 5e-6
  let step = 5e-6
end
let stop = 10m + 4 / freq
tran $&step $&stop 0 $&step
wrdata range.txt v(lp)
.endc
.end
