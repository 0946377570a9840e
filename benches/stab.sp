* local loops: each output buffer into its sampler, switch closed and open, and the ota4 follower at z
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/biquad.sp
.include sampler.sp
.param vdd=1.2 vagnd=0.6 iref=50n swon=1
.options method=gear reltol=1e-4

vsup vdd 0 {vdd}
iref iref 0 {iref}
vagnd agnd 0 {vagnd}
vclk clk 0 {vdd*swon}
vclkb clkb 0 {vdd*(1-swon)}

* bias and tuning at code 16, q = 1, all-pass on
xbias iref vbn vcn vcp ib1 ib2 ib3 ib4 ib5 0 vdd vdd 0 bias
xf0dac vdd 0 0 0 0 vbn vcn vdd 0 itail2 itail3 itail4 itail6 iq f0dac
xqdac iq vdd vdd 0 vcn vdd 0 itail1 itail5 qdac

* the opened buffers take their currents from a second bias, so that each dda of the filter
* keeps its own full bias current
iref2 iref2 0 {iref}
xbias2 iref2 vbn2 vcn2 vcp2 ibo1 ibo2 ibo3 ibo4 ibo5 0 vdd vdd 0 bias

* every loop is held closed at dc by a 1 GH choke and driven through 1 F
vinj inj 0 dc 0 ac 1

* the operating point can miss the bias without a guess
.nodeset v(vbn)=0.5 v(vcn)=0.39 v(vcp)=0.65 v(x)=0.6 v(y)=0.6 v(z)=0.6 v(z3)=0.6

* the five buffers, inputs at agnd, each into its sampler
xdda1 agnd agnd agnd w1 fb1 ibo1 vcn vcp vdd 0 dda
xdda2 agnd agnd agnd w2 fb2 ibo2 vcn vcp vdd 0 dda
xdda3 agnd agnd agnd w3 fb3 ibo3 vcn vcp vdd 0 dda
xdda4 agnd agnd agnd w4 fb4 ibo4 vcn vcp vdd 0 dda
xdda5 agnd agnd agnd w5 fb5 ibo5 vcn vcp vdd 0 dda
lb1 w1 fb1 1g
lb2 w2 fb2 1g
lb3 w3 fb3 1g
lb4 w4 fb4 1g
lb5 w5 fb5 1g
cb1 fb1 inj 1
cb2 fb2 inj 1
cb3 fb3 inj 1
cb4 fb4 inj 1
cb5 fb5 inj 1
xs1 w1 h1 clk clkb vdd 0 sampler
xs2 w2 h2 clk clkb vdd 0 sampler
xs3 w3 h3 clk clkb vdd 0 sampler
xs4 w4 h4 clk clkb vdd 0 sampler
xs5 w5 h5 clk clkb vdd 0 sampler

* with the switches open the held nodes float; 1 gohm gives them a dc level
rh1 h1 agnd 1g
rh2 h2 agnd 1g
rh3 h3 agnd 1g
rh4 h4 agnd 1g
rh5 h5 agnd 1g

* node z as in the biquad, ota4 opened at its inverting input
vx x 0 {vagnd}
vy y 0 {vagnd}
xcore agnd x y z bpz lpz bpz lpz itail2 itail3 ib2 ib3 agnd vcn vcp vdd 0 vddda23
xvddda1 agnd x z x agnd agnd hpz hpz itail1 ib1 vcn vcp vdd 0 vddda
xvddda4 agnd zb z vdd agnd y notchz notchz itail4 ib4 vcn vcp vdd 0 vddda
lbz z zb 1g
cbz zb inj 1
xzload z agnd 0 zload

* node z3 as in the biquad, ota6 opened at its inverting input
xota5 agnd agnd z3 vdd itail5 vcn vcp vdd 0 ota
xdda5z z3 agnd agnd apz apz ib5 vcn vcp vdd 0 dda
xota6 agnd z3b z3 vdd itail6 vcn vcp vdd 0 ota
lbz3 z3 z3b 1g
cbz3 z3b inj 1
xzload3 z3 agnd 0 zload
xcz3 z3 agnd cap_cmim w=10u l=10u $ 0.15 pF more than z: z3 lacks the hp buffer's gates and ota2's copy, and the ota6 loop needs the pole

.control
set num_threads=1
let pm_deg = 360
let pm_closed_deg = 360
let pm_open_deg = 360
foreach sw 1 0
  alterparam swon = $sw
  reset
  ac dec 50 10 100meg
  foreach loop 1 2 3 4 5
    let gain = -v(w$loop)/v(fb$loop)
    let gain_db = db(gain)
    let phase = 180/pi*cph(gain)
    meas ac ugf when gain_db=0
    meas ac phase_ugf find phase at=ugf
    let margin = 180 + phase_ugf
    if $sw = 1
      if margin < pm_closed_deg
        let pm_closed_deg = margin
      end
    else
      if margin < pm_open_deg
        let pm_open_deg = margin
      end
    end
  end
  let gain = -v(z)/v(zb)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  meas ac ugf when gain_db=0
  meas ac phase_ugf find phase at=ugf
  let margin = 180 + phase_ugf
  if margin < pm_deg
    let pm_deg = margin
  end
  let pm_ota4_deg = margin
  let gain = -v(z3)/v(z3b)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  meas ac ugf when gain_db=0
  meas ac phase_ugf find phase at=ugf
  let margin = 180 + phase_ugf
  if margin < pm_deg
    let pm_deg = margin
  end
  let pm_ota6_deg = margin
end
if pm_closed_deg < pm_deg
  let pm_deg = pm_closed_deg
end
if pm_open_deg < pm_deg
  let pm_deg = pm_open_deg
end
print pm_closed_deg pm_open_deg pm_ota4_deg pm_ota6_deg pm_deg
.endc
.end
