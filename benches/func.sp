* whole biquad and its logic at work from the operating point: 200 Hz and 5 kHz tones into clocked samplers,
* written to code 16, q = 1 after a write to code 0, q = 3
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include dut_logic.sp

* reset and both writes within the first 0.6 us, at legal timing, so that the logic sits still for the
* rest of the run; spread over 80 us, their edges cost as many time steps as half a millisecond of the run
.param trst=100n twrite1=300n twrite2=500n tsetup=50n twidth=50n
.param vdd=1.2 vagnd=0.6 iref=50n
* trtol = 1 as in the power-up benches: the writes move every tail current, and the kit's mos
* models have no newton limiting to hold a step that runs into a buffer's slew
.options method=gear reltol=1e-4 trtol=1

vsup vdd 0 {vdd}
* two tones in series ahead of the input resistor
vin tone 0 dc {vagnd} sin({vagnd} 25m 200 0 0 0)
vtone src tone dc 0 sin(0 25m 5k 0 0 0)

* 16 kHz sample clock, 1 us edges through 1 kohm; 10 ns edges take a quarter more time steps
vclk clks 0 pulse({vdd} 0 31.25u 1u 1u 29.25u 62.5u)
vclkb clkbs 0 pulse(0 {vdd} 31.25u 1u 1u 29.25u 62.5u)
rclk clks clk 1k
rclkb clkbs clkb 1k

* the tones are read over 2.5 to 7.5 ms, one 200 Hz period and 25 of 5 kHz. From its operating point
* the filter settles with Q/(pi f0), about 0.33 ms, so 2.5 ms leaves more than seven time constants.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lp) v(hp)
tran 2u 7.5m 0 2u
wrdata func.txt v(lp) v(hp)
.endc
.end
