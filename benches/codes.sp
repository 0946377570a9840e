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

* the code sources are altered in place, so each code's operating point starts from the last one and
* the netlist is parsed once; a vector named vdd would meet the node of that name after a sweep
let supply = @vsup[dc]
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = $value
  let level = supply * (floor(code / 1) - 2 * floor(code / 2))
  alter vf0 dc = $&level
  let level = supply * (floor(code / 2) - 2 * floor(code / 4))
  alter vf1 dc = $&level
  let level = supply * (floor(code / 4) - 2 * floor(code / 8))
  alter vf2 dc = $&level
  let level = supply * (floor(code / 8) - 2 * floor(code / 16))
  alter vf3 dc = $&level
  let level = supply * (floor(code / 16) - 2 * floor(code / 32))
  alter vf4 dc = $&level
  ac dec 100 100 10k
  wrdata code{$value}.txt v(bp)
end
.endc
.end
