.include bias.sp
.include f0dac.sp
.include qdac.sp
.include vddda.sp
.include vddda23.sp
.include zload.sp
.include park.sp

.subckt biquad vdd vss agnd iref in lp bp hp notch ap f4 f3 f2 f1 f0 t1 t2 t3 pd ap_on

* bias and tuning
xbias iref vbn vcn vcp ib1 ib2 ib3 ib4 ib5 pd ap_on vdd vss bias
xf0dac f4 f3 f2 f1 f0 vbn vcn vdd vss itail2 itail3 itail4 itail6 iq f0dac
xqdac iq t1 t2 t3 vcn vdd vss itail1 itail5 qdac

* integrators 1 and 2 with the bp and lp buffers
xcore in x y z bp lp bp lp itail2 itail3 ib2 ib3 agnd vcn vcp vdd vss vddda23

* damping into z, its copy into x, hp buffer
xvddda1 agnd x z x agnd agnd hp hp itail1 ib1 vcn vcp vdd vss vddda

* gm load at z, notch buffer z + y; the unused copy is dumped to vdd
xvddda4 agnd z z vdd agnd y notch notch itail4 ib4 vcn vcp vdd vss vddda

* all-pass: ota5 damps as ota1 but from bp into the second gm load ota6, so z3 carries -bp/q,
* and the ap buffer sums it with notch; bp is read at the buffer to keep gates off x. only the
* buffer's bias follows ap_on
xota5 agnd bp z3 vdd itail5 vcn vcp vdd vss ota
xota6 agnd z3 z3 vdd itail6 vcn vcp vdd vss ota
xdda5 z3 agnd notch ap ap ib5 vcn vcp vdd vss dda
xzload3 z3 agnd vss zload
xcz3 z3 agnd cap_cmim w=10u l=10u $ 0.15 pF more than z: z3 lacks the hp buffer's gates and ota2's copy, and the ota6 loop needs the pole

* outputs and states parked at agnd in power-down, the all-pass output also while its buffer is off
xpark lp bp hp notch ap x y agnd pd ap_on vdd vss park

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
