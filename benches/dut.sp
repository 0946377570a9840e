* biquad with its reference, codes, input resistor and sampled outputs
.include ../cells/biquad.sp
.include sampler.sp

.param code=16 qcode=1 tcode=20u preset=0 reframp=0
.param f4bit={floor(code/16)}
.param f3bit={floor(code/8)-2*floor(code/16)}
.param f2bit={floor(code/4)-2*floor(code/8)}
.param f1bit={floor(code/2)-2*floor(code/4)}
.param f0bit={code-2*floor(code/2)}
.param q1bit={floor(qcode/2)}
.param q0bit={qcode-2*floor(qcode/2)}

xdut vdd 0 agnd iref in lp bp hp notch f4 f3 f2 f1 f0 q1 q0 biquad

* the operating point can miss the bias without a guess; start-up itself is the startup bench's
.nodeset v(xdut.vbn)=0.5 v(xdut.vcn)=0.39 v(xdut.vcp)=0.65
.nodeset v(xdut.x)=0.6 v(xdut.y)=0.6 v(xdut.z)=0.6 v(lp)=0.6 v(bp)=0.6 v(hp)=0.6 v(notch)=0.6

* reference sunk through a mirror and 100 kohm of routing, so the pin stays above ground while
* the supply ramps; its set current comes from ground, so the supply current is the ip's alone;
* reframp = 1 brings it up with the supply, as the chip's reference does
iset 0 irefgate dc {iref} pwl(0 {iref*(1-reframp)} 10u {iref})
xirefdiode irefgate irefgate 0 0 sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xirefsink irefsink irefgate 0 0 sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
rirefroute irefsink iref 100k
vagnd agnds 0 {vagnd}
ragnd agnds agnd 1k

* input through 100 kohm
rin src in 100k

* codes, 1 ns edges after the supply is up, 1 kohm source; preset = 1 holds them from the start
vf4 f4s 0 dc {vdd*f4bit} pwl(0 {vdd*f4bit*preset} {tcode} {vdd*f4bit*preset} {tcode+1n} {vdd*f4bit})
vf3 f3s 0 dc {vdd*f3bit} pwl(0 {vdd*f3bit*preset} {tcode} {vdd*f3bit*preset} {tcode+1n} {vdd*f3bit})
vf2 f2s 0 dc {vdd*f2bit} pwl(0 {vdd*f2bit*preset} {tcode} {vdd*f2bit*preset} {tcode+1n} {vdd*f2bit})
vf1 f1s 0 dc {vdd*f1bit} pwl(0 {vdd*f1bit*preset} {tcode} {vdd*f1bit*preset} {tcode+1n} {vdd*f1bit})
vf0 f0s 0 dc {vdd*f0bit} pwl(0 {vdd*f0bit*preset} {tcode} {vdd*f0bit*preset} {tcode+1n} {vdd*f0bit})
vq1 q1s 0 dc {vdd*q1bit} pwl(0 {vdd*q1bit*preset} {tcode} {vdd*q1bit*preset} {tcode+1n} {vdd*q1bit})
vq0 q0s 0 dc {vdd*q0bit} pwl(0 {vdd*q0bit*preset} {tcode} {vdd*q0bit*preset} {tcode+1n} {vdd*q0bit})
rf4 f4s f4 1k
rf3 f3s f3 1k
rf2 f2s f2 1k
rf1 f1s f1 1k
rf0 f0s f0 1k
rq1 q1s q1 1k
rq0 q0s q0 1k

* 2 pF samplers on every output
xslp lp lphold clk clkb vdd 0 sampler
xsbp bp bphold clk clkb vdd 0 sampler
xshp hp hphold clk clkb vdd 0 sampler
xsnotch notch notchhold clk clkb vdd 0 sampler
