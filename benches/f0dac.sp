f0dac cell testbench

.include ../cells/bias.sp
.include ../cells/f0dac.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2 vagnd=0.6 iref=50n
.param code=16

vdd vdd 0 {vdd}
vdac vdac 0 {vdd}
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

* code bits as dc levels
vb4 s4 0 {vdd*floor(code/16)}
vb3 s3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 s2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 s1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 s0 0 {vdd*(code-2*floor(code/2))}
rb4 s4 b4 1k
rb3 s3 b3 1k
rb2 s2 b2 1k
rb1 s1 b1 1k
rb0 s0 b0 1k

xdac b4 b3 b2 b1 b0 vbn vcn vdac vss iout2 iout3 iout4 iout6 ioutq f0dac

* tail diodes of the otas and the qdac input
vs2 iout2 d2 0
vs3 iout3 d3 0
vs4 iout4 d4x 0
vshift d4x d4 0
vsq ioutq dq 0
xd2 d2 d2 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xd3 d3 d3 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xd4 d4 d4 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdq dq dq vss vss sg13_hv_nmos w=8u l=5u ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u

* all-pass output, off here; its node is held by a diode
xd6 iout6 iout6 vss vss sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

.control
set num_threads=1
let i2 = vector(32)
let i3 = vector(32)
let i4 = vector(32)
let iq = vector(32)
let idac = vector(32)
let inom = 0
let ilow = 0
let ihigh = 0
let shift_low = 0
let shift_high = 0
let vlow = 0
let vhigh = 0
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let const.i2[k] = i(vs2)
  let const.i3[k] = i(vs3)
  let const.i4[k] = i(vs4)
  let const.iq[k] = i(vsq)
  let const.idac[k] = -i(vdac)
  let k = k + 1
end
setplot const

* linearity of iout2 over the codes
let lsb = (i2[31] - i2[0]) / 31
let dnl = 0
let step_min = 1
let k = 0
while k < 31
  let step = i2[k + 1] - i2[k]
  if abs(step / lsb - 1) > dnl
    let dnl = abs(step / lsb - 1)
  end
  if step < step_min
    let step_min = step
  end
  let k = k + 1
end
let step_min_lsb = step_min / lsb

* supply of the dac core, outputs taken off
let icore = idac - i2 - i3 - i4 - iq
let icore_change = vecmax(icore) - vecmin(icore)

* copies at code 16
let quarter = iq[16] / 4
let errs = vector(3)
let errs[0] = abs(i2[16] / quarter - 1)
let errs[1] = abs(i3[16] / quarter - 1)
let errs[2] = abs(i4[16] / quarter - 1)
let copy_err = vecmax(errs)

let iout_code16_na = i2[16] * 1e9
let iout_code0_na = i2[0] * 1e9
let iout_code31_na = i2[31] * 1e9
let dnl_lsb = dnl
let idd_na = idac[16] * 1e9
let idd_core_na = icore[16] * 1e9
let idd_change_na = icore_change * 1e9
let copy_err_pct = copy_err * 100
echo "iout_code16_na = $&iout_code16_na"
echo "iout_code0_na = $&iout_code0_na"
echo "iout_code31_na = $&iout_code31_na"
echo "dnl_lsb = $&dnl_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "idd_na = $&idd_na"
echo "idd_core_na = $&idd_core_na"
echo "idd_change_na = $&idd_change_na"
echo "copy_err_pct = $&copy_err_pct"

* output compliance of iout4 at code 16, node moved to 0.3 V and 0.8 V
alterparam code = 16
reset
op
let const.inom = i(vs4)
let const.shift_low = 0.3 - v(d4)
let const.shift_high = 0.8 - v(d4)
setplot const
alter vshift dc = $&shift_low
op
let const.ilow = i(vs4)
let const.vlow = v(iout4)
setplot const
alter vshift dc = $&shift_high
op
let const.ihigh = i(vs4)
let const.vhigh = v(iout4)
setplot const
let swing = vector(2)
let swing[0] = abs(ilow / inom - 1)
let swing[1] = abs(ihigh / inom - 1)
let swing_err_pct = 100 * vecmax(swing)
echo "swing_low_v = $&vlow"
echo "swing_high_v = $&vhigh"
echo "swing_err_pct = $&swing_err_pct"
.endc

.end
