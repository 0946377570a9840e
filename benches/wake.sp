* power-down and wake-up through the control logic, then the two-tone function with the all-pass on
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include dut_logic.sp

* reset, a write into power-down at code 16, q = 1, and the wake-up write at 1 ms with the all-pass on;
* the outputs are quiet until 4 ms, the tones start there and are read over 6.5 to 11.5 ms
.param trst=20u twrite1=40u twrite2=1m tsetup=1u twidth=1u
.param code1=16 qcode1=1 code2=16 qcode2=1 powerdown1=1 allpass1=0 powerdown2=0 allpass2=1
.param ttones=4m
.param vdd=1.2 vagnd=0.6 iref=50n
* trtol = 1 as in the power-up benches: the buffers start up again at the wake-up, and the kit's mos
* models have no newton limiting to hold a step that runs into that slew
.options method=gear reltol=1e-4 trtol=1

* supply ramped in 10 us with the reference, as the supply bench does
vsup vdd 0 pwl(0 0 10u {vdd})
.param reframp=1

* tones from ttones, in series ahead of the input resistor
vin tone 0 dc {vagnd} sin({vagnd} 25m 200 {ttones} 0 0)
vtone src tone dc 0 sin(0 25m 5k {ttones} 0 0)

* samplers tracking until the tones start, then clocked at 16 kHz with 1 us edges through 1 kohm
vclk clks 0 pulse({vdd} 0 {ttones+31.25u} 1u 1u 29.25u 62.5u)
vclkb clkbs 0 pulse(0 {vdd} {ttones+31.25u} 1u 1u 29.25u 62.5u)
rclk clks clk 1k
rclkb clkbs clkb 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lp) v(bp) v(hp) v(notch) v(ap) i(vsup) i(vlogic) i(virefmeter)
tran 2u 11.5m 0 1u uic
let idd = -i(vsup)
let logic = i(vlogic)
let reference = i(virefmeter)
wrdata wake.txt v(lp) v(bp) v(hp) v(notch) v(ap) idd logic reference
.endc
.end
