model parameters: f0 dac weights, ota gm and excess phase, q dac ratios

.include ../cells/bias.sp
.include ../cells/f0dac.sp
.include ../cells/qdac.sp
.include ../cells/ota.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2 vagnd=0.6 iref=50n
.param code=16 qcode=1
.options method=gear reltol=1e-4
.nodeset v(vbn)=0.5 v(vcn)=0.39 v(vcp)=0.65

vdd vdd 0 {vdd}

* reference through 100 kohm of routing
iiref refs 0 {iref}
rrefpar refs 0 10g
rrefser iref refs 100k
xbias iref vbn vcn vcp ib1 ib2 ib3 ib4 ib5 0 0 vdd 0 bias

* dda bias currents into their own diodes
xl1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xl2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xl3 ib3 ib3 0 0 sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xl4 ib4 ib4 0 0 sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* f0 code bits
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
xdac b4 b3 b2 b1 b0 vbn vcn vdd 0 iout2 iout3 iout4 iout6 ioutq f0dac

* q thermometer: q = 0 turns on all three legs, q = 3 none
vt1 t1 0 {vdd*(qcode<3)}
vt2 t2 0 {vdd*(qcode<2)}
vt3 t3 0 {vdd*(qcode<1)}
vsq ioutq iq 0
xqdac iq t1 t2 t3 vcn vdd 0 iout1 iout5 qdac

* each dac output into the tail of its own ota, as in the filter
vs1 iout1 itail1 0
vs2 iout2 itail2 0
vs3 iout3 itail3 0
vs4 iout4 itail4 0

* all-pass outputs, held by diodes
xd5 iout5 iout5 0 0 sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xd6 iout6 iout6 0 0 sg13_hv_nmos w=2u l=5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* differential input about agnd, outputs held at agnd
vcommon common 0 {vagnd}
vid vid 0 0 ac 1
einp inp common vid 0 0.5
einn inn common vid 0 -0.5
xota1 inp inn z1 zc1 itail1 vcn vcp vdd 0 ota
xota2 inp inn z2 zc2 itail2 vcn vcp vdd 0 ota
xota3 inp inn z3 zc3 itail3 vcn vcp vdd 0 ota
xota4 inp inn z4 zc4 itail4 vcn vcp vdd 0 ota
vz1 z1 0 {vagnd}
vzc1 zc1 0 {vagnd}
vz2 z2 0 {vagnd}
vzc2 zc2 0 {vagnd}
vz3 z3 0 {vagnd}
vzc3 zc3 0 {vagnd}
vz4 z4 0 {vagnd}
vzc4 zc4 0 {vagnd}

* the unit codes and code 31: tail currents, and gm with its phase at 1 khz, since the
* mirror poles delay each ota's output current. Every vector is made before the first
* analysis, so that it outlives the plots.
.control
set num_threads=1
let supply = @vdd[dc]
compose codes values 0 1 2 4 8 16 31
let index = 0
let code = 0
let setting = 0
let bit = 0
let volts = 0
while index < length(codes)
  let code = codes[index]
  let bit = 0
  while bit < 5
    let volts = (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))) * supply
    set source = vb$&bit
    alter @$source[dc] = $&volts
    let bit = bit + 1
  end
  op
  let tail2 = i(vs2)
  let tail3 = i(vs3)
  let tail4 = i(vs4)
  set tails = "tail2 $&tail2 tail3 $&tail3 tail4 $&tail4"
  ac lin 1 1k 1k
  let gm2 = real(i(vz2))
  let gm3 = real(i(vz3))
  let gm4 = real(i(vz4))
  let gm2_imag = imag(i(vz2))
  let gm3_imag = imag(i(vz3))
  echo "code $&code $tails gm2 $&gm2 gm3 $&gm3 gm4 $&gm4 gm2_imag $&gm2_imag gm3_imag $&gm3_imag"
  let index = index + 1
end

* q settings at code 16: the tail of ota1 against that of ota2
alter @vb4[dc] = $&supply
alter @vb3[dc] = 0
alter @vb2[dc] = 0
alter @vb1[dc] = 0
alter @vb0[dc] = 0
while setting < 4
  let volts = supply * (setting lt 3)
  alter @vt1[dc] = $&volts
  let volts = supply * (setting lt 2)
  alter @vt2[dc] = $&volts
  let volts = supply * (setting lt 1)
  alter @vt3[dc] = $&volts
  op
  let tail1 = i(vs1)
  let tail2 = i(vs2)
  echo "qcode $&setting tail1 $&tail1 tail2 $&tail2"
  let setting = setting + 1
end

* output conductance of ota2 and of the copy of ota1 at code 16, q = 1
alter @vt1[dc] = $&supply
alter @vt2[dc] = $&supply
alter @vt3[dc] = 0
alter @vid[acmag] = 0
alter @vz2[acmag] = 1
alter @vzc1[acmag] = 1
ac lin 1 1k 1k
let go2 = -real(i(vz2))
let gocopy1 = -real(i(vzc1))
echo "output 16 go2 $&go2 gocopy1 $&gocopy1"
.endc

.end
