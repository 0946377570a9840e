* biquad f0 code search for 1000 Hz, q = 1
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

* each pass runs one code and narrows the pair of codes that lie either side of the target, starting
* at code 16 and guessing the next code from f0 in proportion to 16 + code. Comparisons are written
* lt and gt because < and > redirect output in the control language. The code sources are altered in
* place, as in the code sweep, so each operating point starts from the last one: after alterparam and
* reset each started from the nodesets, and in one mismatch seed gmin stepping failed there
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vsup[dc]
let target = 1000
let code = 16
let below = -1
let above = 32
while code ge 0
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
  set number = $&code
  set file = code{$number}.txt
  wrdata $file v(bp)

  * f0 from the -3 dB points
  meas ac bp_peak_db max vdb(bp)
  let edge_db = bp_peak_db - 10 * log10(2)
  meas ac f_low when vdb(bp)=$&edge_db rise=1
  meas ac f_high when vdb(bp)=$&edge_db fall=1
  let centre = sqrt(f_low * f_high)
  let guess = (16 + code) * target / centre - 16

  * next code
  if centre lt target
    let below = code
    let next = ceil(guess)
  else
    let above = code
    let next = floor(guess)
  end
  if next lt below + 1
    let next = below + 1
  end
  if next gt above - 1
    let next = above - 1
  end
  if below + 1 lt above
    let code = next
  else
    let code = -1
  end
end
.endc
.end
