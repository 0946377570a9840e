core bench: phase margin of the dda2 and dda3 buffers in the drawn vddda23

.include ../cells/vddda23.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2 vagnd=0.6 iref=50n
.param tail_current=40n cload=2.3p

vsupply vdd 0 {vdd}

* cascode gates as the bias contract defines them
ibias_n vdd bias_n {iref}
xbias_n bias_n bias_n 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
vshift_n vcn bias_n 0.2
ibias_p bias_p 0 {iref}
xbias_p bias_p bias_p vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
vshift_p bias_p vcp 0.2

* tails at code 16 and the dda bias currents
itail2 vdd itail2 {tail_current}
itail3 vdd itail3 {tail_current}
ibias2 vdd ibias2 {iref}
ibias3 vdd ibias3 {iref}

* ota outputs held at agnd
vagnd agnd 0 {vagnd}
vin in agnd 0
vx x agnd 0
vy y agnd 0
vzc zc2 agnd 0

* each buffer's loop opened at fb by a 1 gh choke and driven through 1 f
xcore in x y zc2 bp lp fb2 fb3 itail2 itail3 ibias2 ibias3 agnd vcn vcp vdd 0 vddda23
lfb2 bp fb2 1g
cfb2 fb2 inj 1
lfb3 lp fb3 1g
cfb3 fb3 inj 1
vinj inj 0 0 ac 1
cload2 bp 0 {cload}
cload3 lp 0 {cload}

.control
set num_threads=1

* sampler switch closed, then open
foreach load 2.3p 0.3p
  alter cload2 $load
  alter cload3 $load
  ac dec 50 1 100meg
  let gain2 = -v(bp)/v(fb2)
  let gain3 = -v(lp)/v(fb3)
  let gain2_db = db(gain2)
  let gain3_db = db(gain3)
  let phase2 = 180/pi*cph(gain2)
  let phase3 = 180/pi*cph(gain3)
  meas ac ugf2 when gain2_db=0
  meas ac ugf3 when gain3_db=0
  meas ac phase2_ugf find phase2 at=ugf2
  meas ac phase3_ugf find phase3 at=ugf3
  let pm2 = 180 + phase2_ugf
  let pm3 = 180 + phase3_ugf
  echo "pm_dda2_deg = $&pm2"
  echo "pm_dda3_deg = $&pm3"
  let worst = min(pm2, pm3)
  if $?pm_min_deg
    let worst = min(worst, $pm_min_deg)
  end
  set pm_min_deg = $&worst
end

echo "pm_min_deg = $pm_min_deg"
.endc

.end
