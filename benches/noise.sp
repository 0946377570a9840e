* output noise of the biquad from 100 Hz to 10 kHz, code 16, q = 1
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

* samplers tracking; ngspice has no periodic noise, so the clocked load is an estimate
vclk clk 0 {vdd}
vclkb clkb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let out = 0
foreach node lp bp hp notch
  noise v($node) vin dec 50 100 10k 1000
  print all > noise_{$node}.txt
  let total = onoise_total * 1e6
  set {$node}_uvrms = $&total
  echo "{$node}_uvrms = $&total"
  let out = max(out, total)
  reset
end

* worst of the four outputs
echo "out_uvrms = $&out"

* lp spectrum for the datasheet, over a wider band than the integral
noise v(lp) vin dec 20 10 100k
setplot previous
wrdata noise_spectrum_lp.txt onoise_spectrum

* all-pass output with its path on
reset
let supply = @vsup[dc]
alter @vapon[dc] = supply
noise v(ap) vin dec 50 100 10k 1000
print all > noise_ap.txt
let total = onoise_total * 1e6
echo "ap_uvrms = $&total"
.endc
.end
