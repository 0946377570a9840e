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
noise v(lp) vin dec 50 100 10k
let lp_uvrms = onoise_total * 1e6
print lp_uvrms
reset
noise v(bp) vin dec 50 100 10k
let bp_uvrms = onoise_total * 1e6
print bp_uvrms
reset
noise v(hp) vin dec 50 100 10k
let hp_uvrms = onoise_total * 1e6
print hp_uvrms
reset
noise v(notch) vin dec 50 100 10k
let notch_uvrms = onoise_total * 1e6
print notch_uvrms

* worst of the four outputs
let out_uvrms = noise2.lp_uvrms
if noise4.bp_uvrms > out_uvrms
  let out_uvrms = noise4.bp_uvrms
end
if noise6.hp_uvrms > out_uvrms
  let out_uvrms = noise6.hp_uvrms
end
if notch_uvrms > out_uvrms
  let out_uvrms = notch_uvrms
end
print out_uvrms
.endc
.end
