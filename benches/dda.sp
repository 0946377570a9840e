dda block bench: buffer error, open-loop gain, phase margin, supply current

.include ../cells/dda.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2 vagnd=0.6 iref=50n
.param cload=2.3p

vsupply vdd 0 {vdd}
vcell vdd vdd_cell 0

* cascode gates as the bias block makes them
ibias_n vdd bias_n {iref}
xbias_n bias_n bias_n 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
vshift_n vcn bias_n 0.2
ibias_p bias_p 0 {iref}
xbias_p bias_p bias_p vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
vshift_p bias_p vcp 0.2

* bias current from the bias block
ibias vdd ibias {iref}

* inputs about agnd
vagnd agnd 0 {vagnd}
vz z agnd 0
vp p agnd 0

* buffer: fb opened by a 1 gh choke for the loop runs, driven through 1 f
xdda z agnd p w fb ibias vcn vcp vdd_cell 0 dda
lfb w fb 1g
cfb fb inj 1
vinj inj 0 0 ac 1
cload w 0 {cload}

* closed buffer for the noise run
vzc zc agnd 0 ac 1
xdda_closed zc agnd agnd wc wc ibias_closed vcn vcp vdd 0 dda
ibias_closed vdd ibias_closed {iref}
cload_closed wc 0 2.3p

.control
set num_threads=1

op
let idd_na = i(vcell) * 1e9
set idd_na = $&idd_na
let offset_mv = (v(w) - v(agnd)) * 1e3
set offset_mv = $&offset_mv

* error against w = z + p - n at +-150 mv, offset removed
dc vz -0.15 0.15 5m
let track = v(w) - v(agnd) - v(z, agnd)
let track = track - track[30]
let err_z_pct = 100 * vecmax(abs(track)) / 0.15
set err_z_pct = $&err_z_pct
dc vp -0.15 0.15 5m
let track = v(w) - v(agnd) - v(p, agnd)
let track = track - track[30]
let err_p_pct = 100 * vecmax(abs(track)) / 0.15
set err_p_pct = $&err_p_pct
let err_pct = max($err_z_pct, err_p_pct)
set err_pct = $&err_pct

* loop gain into the sampler, switch closed and open
ac dec 50 1 100meg
let gain = -v(w)/v(fb)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let gain_open_db = gain_db[0]
set gain_open_db = $&gain_open_db
meas ac ugf_closed when gain_db=0
meas ac phase_closed find phase at=ugf_closed
let pm_closed_deg = 180 + phase_closed
let ugf_closed_khz = ugf_closed / 1e3
set pm_closed_deg = $&pm_closed_deg
set ugf_closed_khz = $&ugf_closed_khz

alter cload 0.3p
ac dec 50 1 100meg
let gain = -v(w)/v(fb)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_open when gain_db=0
meas ac phase_open find phase at=ugf_open
let pm_open_deg = 180 + phase_open
let ugf_open_khz = ugf_open / 1e3
let pm_min_deg = min($pm_closed_deg, pm_open_deg)
set pm_open_deg = $&pm_open_deg
set pm_min_deg = $&pm_min_deg
set ugf_open_khz = $&ugf_open_khz

* output noise in closed loop, 100 hz to 10 khz
noise v(wc) vzc dec 20 100 10k
let noise_uvrms = onoise_total * 1e6

echo "err_pct = $err_pct"
echo "err_z_pct = $err_z_pct"
echo "err_p_pct = $err_p_pct"
echo "gain_open_db = $gain_open_db"
echo "pm_closed_deg = $pm_closed_deg"
echo "pm_open_deg = $pm_open_deg"
echo "pm_min_deg = $pm_min_deg"
echo "ugf_closed_khz = $ugf_closed_khz"
echo "ugf_open_khz = $ugf_open_khz"
echo "noise_uvrms = $&noise_uvrms"
echo "idd_na = $idd_na"
echo "offset_mv = $offset_mv"
.endc

.end
