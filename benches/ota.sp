ota block bench: gm, linearity, output resistance, mirror pole, supply current

.include ../cells/ota.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2 vagnd=0.6 iref=50n
.param tail_current=40n

vsupply vdd 0 {vdd}
vcell vdd vdd_cell 0

* bench stimulus: cascode gates as the bias contract defines them
ibias_n vdd bias_n {iref}
xbias_n bias_n bias_n 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
vshift_n vcn bias_n 0.2
ibias_p bias_p 0 {iref}
xbias_p bias_p bias_p vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
vshift_p bias_p vcp 0.2

* bench stimulus: tail current sourced from vdd
itail vdd itail {tail_current}

* differential input about agnd
vcommon common 0 {vagnd}
vid vid 0 0 ac 1
einp inp common vid 0 0.5
einn inn common vid 0 -0.5

* outputs held at agnd, current read out of z and zc
vz z 0 {vagnd}
vzc zc 0 {vagnd}

xota inp inn z zc itail vcn vcp vdd_cell 0 ota

.control
set num_threads=1

op
let idd_na = (i(vcell) + @itail[dc]) * 1e9
set idd_na = $&idd_na
let vcn_v = v(vcn)
let vcp_from_vdd_v = v(vdd) - v(vcp)
set vcn_v = $&vcn_v
set vcp_from_vdd_v = $&vcp_from_vdd_v

* gm and linearity
dc vid -0.12 0.12 0.5m
let center = 240
let iz = i(vz) - i(vz)[center]
let izc = i(vzc) - i(vzc)[center]
let gm = (iz[center+1] - iz[center-1]) / 1m
let gm_copy = (izc[center+1] - izc[center-1]) / 1m
let gm_ns = gm * 1e9
let gm_copy_ns = gm_copy * 1e9
let copy_err_pct = 100 * abs(gm_copy / gm - 1)
set copy_err_pct = $&copy_err_pct
let k = 2
let inside = 1
while inside > 0
  let error_up = abs(iz[center+k] / (gm * k * 0.5m) - 1)
  let error_down = abs(iz[center-k] / (-gm * k * 0.5m) - 1)
  if error_up > 0.01 | error_down > 0.01
    let inside = 0
  else
    let k = k + 1
    if k > center
      let inside = 0
    end
  end
end
let lin_range_mv = (k - 1) * 0.5
set gm_ns = $&gm_ns
set gm_copy_ns = $&gm_copy_ns
set lin_range_mv = $&lin_range_mv

* output resistance at agnd
alter @vid[acmag] = 0
alter @vz[acmag] = 1
ac lin 1 10 10
let gmro_z = $gm_ns * 1e-9 / (-real(i(vz)))
set gmro_z = $&gmro_z
alter @vz[acmag] = 0
alter @vzc[acmag] = 1
ac lin 1 10 10
let gmro_copy = $gm_copy_ns * 1e-9 / (-real(i(vzc)))
let gmro_min = min($gmro_z, gmro_copy)
set gmro_copy = $&gmro_copy
set gmro_min = $&gmro_min
alter @vzc[acmag] = 0
alter @vid[acmag] = 1

* mirror pole, gm to z falls 3 db
ac dec 50 1k 100meg
let magnitude = mag(i(vz))
let target = magnitude[0] / sqrt(2)
let n = 1
let points = length(magnitude)
let mirror_pole_khz = 0
while n < points
  if magnitude[n] < target
    let fraction = (magnitude[n-1] - target) / (magnitude[n-1] - magnitude[n])
    let mirror_pole_khz = (real(frequency[n-1]) + fraction * (real(frequency[n]) - real(frequency[n-1]))) / 1e3
    let n = points
  end
  let n = n + 1
end
set mirror_pole_khz = $&mirror_pole_khz

* gm at the ends of the tail range
alter @itail[dc] = 20n
dc vid -1m 1m 1m
let gm_20na_ns = (i(vz)[2] - i(vz)[0]) / 2m * 1e9
set gm_20na_ns = $&gm_20na_ns
alter @itail[dc] = 82n
dc vid -1m 1m 1m
let gm_82na_ns = (i(vz)[2] - i(vz)[0]) / 2m * 1e9

echo "gm_ns = $gm_ns"
echo "gm_copy_ns = $gm_copy_ns"
echo "copy_err_pct = $copy_err_pct"
echo "gmro_min = $gmro_min"
echo "lin_range_mv = $lin_range_mv"
echo "idd_na = $idd_na"
echo "mirror_pole_khz = $mirror_pole_khz"
echo "gm_20na_ns = $gm_20na_ns"
echo "gm_82na_ns = $&gm_82na_ns"
echo "gmro_z = $gmro_z"
echo "gmro_copy = $gmro_copy"
echo "vcn_v = $vcn_v"
echo "vcp_from_vdd_v = $vcp_from_vdd_v"
.endc

.end
