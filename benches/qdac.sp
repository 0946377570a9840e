qdac cell testbench

.include ../cells/bias.sp
.include ../cells/f0dac.sp
.include ../cells/qdac.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2 vagnd=0.6 iref=50n
.param qstep=2

vdd vdd 0 {vdd}
vss vss 0 0

* reference and bias
iiref refs 0 {iref}
rrefpar refs 0 10g
rrefser iref refs 100k
xbias iref vbn vcn vcp ib1 ib2 ib3 ib4 ib5 vss vss vdd vss bias
xl1 ib1 ib1 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xl2 ib2 ib2 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xl3 ib3 ib3 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xl4 ib4 ib4 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* f0dac at code 16
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xdac b4 b3 b2 b1 b0 vbn vcn vdd vss iout2 iout3 iout4 iout6 ioutq f0dac
xd2 iout2 iout2 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xd3 iout3 iout3 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xd4 iout4 iout4 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xd6 iout6 iout6 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* thermometer levels, qstep 0 to 3 gives k = 6, 10, 15, 21
vt1 t1 0 {vdd*min(qstep, 1)}
vt2 t2 0 {vdd*max(min(qstep-1, 1), 0)}
vt3 t3 0 {vdd*max(qstep-2, 0)}

vsin ioutq iin 0
xq iin t1 t2 t3 vcn vdd vss iout1 iout5 qdac

* tail diode of ota1
vs1 iout1 d1 0
xd1 d1 d1 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* tail diodes of the all-pass path
xd5 iout5 iout5 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* thermal voltage at the run temperature
but ut 0 v=8.617e-5*(temper+273.15)

.control
set num_threads=1
let kval = vector(4)
let kval[0] = 6
let kval[1] = 10
let kval[2] = 15
let kval[3] = 21
let err = vector(4)
let ratio = vector(4)
let vdsut = vector(4)
let iin_na = 0
let k = 0
while k < 4
  alterparam qstep = $&k
  reset
  op
  let const.ratio[k] = i(vs1) / (i(vsin) / 4 * kval[k] / 15)
  let const.err[k] = abs(ratio[k] - 1)

  * unit diodes of the qdac, its output mirror, the f0dac mirror and the load
  let vds = vector(4)
  let vds[0] = v(xq.ui)
  let vds[1] = v(vdd) - v(xq.sum)
  let vds[2] = v(vdd) - v(xdac.sum)
  let vds[3] = v(d1)
  let const.vdsut[k] = vecmin(vds) / v(ut)
  let const.iin_na = i(vsin) * 1e9
  let k = k + 1
end
setplot const

let ratio_err_pct = 100 * vecmax(err)
let vds_ut_min = vecmin(vdsut)
let ratio_k6 = ratio[0]
let ratio_k10 = ratio[1]
let ratio_k15 = ratio[2]
let ratio_k21 = ratio[3]
echo "iin_na = $&iin_na"
echo "ratio_k6 = $&ratio_k6"
echo "ratio_k10 = $&ratio_k10"
echo "ratio_k15 = $&ratio_k15"
echo "ratio_k21 = $&ratio_k21"
echo "ratio_err_pct = $&ratio_err_pct"
echo "vds_ut_min = $&vds_ut_min"
.endc

.end
