* biquad with its reference, analog ground, input resistor and sampled outputs; codes come from the includer
.include ../cells/biquad.sp
.include sampler.sp

.param reframp=0 refdelay=0 agnddelay=0

xdut vdd 0 agnd iref in lp bp hp notch ap f4 f3 f2 f1 f0 t1 t2 t3 pd ap_on biquad

* the operating point can miss the bias without a guess; start-up itself is the startup bench's
.nodeset v(xdut.vbn)=0.5 v(xdut.vcn)=0.39 v(xdut.vcp)=0.65
.nodeset v(xdut.x)=0.6 v(xdut.y)=0.6 v(xdut.z)=0.6 v(lp)=0.6 v(bp)=0.6 v(hp)=0.6 v(notch)=0.6
.nodeset v(xdut.z3)=0.6 v(ap)=0.6

* reference sunk through a mirror and 100 kohm of routing, so the pin stays above ground while
* the supply ramps; its set current comes from ground, so the supply current is the ip's alone;
* reframp = 1 brings it up with the supply, as the chip's reference does, and refdelay holds it off
* for that long first
iset 0 irefgate dc {iref} pwl(0 {iref*(1-reframp)} {max(refdelay,1n)} {iref*(1-reframp)} {max(refdelay,1n)+10u} {iref})
xirefdiode irefgate irefgate 0 0 sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xirefsink irefsink irefgate 0 0 sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
rirefroute irefsink irefpin 100k
virefmeter iref irefpin 0
vagnd agnds 0 dc {vagnd} pwl(0 {agnddelay > 0 ? 0 : vagnd} {max(agnddelay,1n)} {agnddelay > 0 ? 0 : vagnd} {max(agnddelay,1n)+10u} {vagnd})
ragnd agnds agnd 1k

* input through 100 kohm
rin src in 100k

* 2 pF samplers on every output
xslp lp lphold clk clkb vdd 0 sampler
xsbp bp bphold clk clkb vdd 0 sampler
xshp hp hphold clk clkb vdd 0 sampler
xsnotch notch notchhold clk clkb vdd 0 sampler
xsap ap aphold clk clkb vdd 0 sampler
