* loads of the integrator nodes x and y, the loop opened by holding both at agnd
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include dut.sp
.param vdd=1.2 vagnd=0.6 iref=50n
.param c1w=126.5u c1l=126.5u c2w=126.5u c2l=126.5u
.options method=gear reltol=1e-4

vsup vdd 0 {vdd}
vin src 0 dc {vagnd}

* samplers tracking
vclk clk 0 {vdd}
vclkb clkb 0 0

* the integrator nodes held at agnd, each driven in turn
vx xdut.x 0 dc {vagnd} ac 1
vy xdut.y 0 dc {vagnd} ac 0

* integrating capacitors alone, drawn as in the biquad
xc1alone c1alone 0 cap_cmim w={c1w} l={c1l}
xc2alone c2alone 0 cap_cmim w={c2w} l={c2l}
vc1 c1alone 0 dc 0 ac 1
vc2 c2alone 0 dc 0 ac 1

* admittances at 1 khz; a source's current flows into its plus node, so each is negated
.control
set num_threads=1
ac lin 1 1k 1k
let omega = 2 * pi * 1k
let yx = -i(vx)
let gm3_insitu = real(i(vy))
let c1 = -imag(i(vc1)) / omega
let c2 = -imag(i(vc2)) / omega
let cx = imag(yx) / omega
let gx = real(yx)
echo "node x cx $&cx gx $&gx gm3 $&gm3_insitu c1 $&c1 c2 $&c2"
alter @vx[acmag] = 0
alter @vy[acmag] = 1
ac lin 1 1k 1k
let omega = 2 * pi * 1k
let yy = -i(vy)
let gm2_insitu = real(i(vx))
let cy = imag(yy) / omega
let gy = real(yy)
echo "node y cy $&cy gy $&gy gm2 $&gm2_insitu"
.endc
.end
