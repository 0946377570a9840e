.include bias.sp
.include f0dac.sp
.include qdac.sp
.include vddda.sp
.include vddda23.sp
.include zload.sp

.subckt biquad vdd vss agnd iref in lp bp hp notch f4 f3 f2 f1 f0 t1 t2 t3

* bias and tuning
xbias iref vbn vcn vcp ib1 ib2 ib3 ib4 ib5 vss vss vdd vss bias
xf0dac f4 f3 f2 f1 f0 vbn vcn vdd vss itail2 itail3 itail4 iq f0dac
xqdac iq t1 t2 t3 vcn vdd vss itail1 qdac

* integrators 1 and 2 with the bp and lp buffers
xcore in x y z bp lp bp lp itail2 itail3 ib2 ib3 agnd vcn vcp vdd vss vddda23

* damping into z, its copy into x, hp buffer
xvddda1 agnd x z x agnd agnd hp hp itail1 ib1 vcn vcp vdd vss vddda

* gm load at z, notch buffer z + y; the unused copy is dumped to vdd
xvddda4 agnd z z vdd agnd y notch notch itail4 ib4 vcn vcp vdd vss vddda

* integrating capacitors, 24 pF each
xc1 x agnd cap_cmim w=126.5u l=126.5u $ bottom plate on agnd, the reference of every signal, so agnd ripple moves x with it
xc2 y agnd cap_cmim w=126.5u l=126.5u $ as xc1

* phase margin of the ota4 follower loop at z
xzload z agnd vss zload

* estimated wire loads of the long nets; x and y are routed inside an agnd shield, because what
* they still load to vss lets agnd ripple into lp and bp
cwx x agnd 40f
cwy y agnd 40f
cwin in vss 20f
cwagnd agnd vss 60f
cwiref iref vss 100f
.ends biquad
