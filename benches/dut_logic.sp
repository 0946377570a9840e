* biquad with its control logic: reset, then two writes through wr
.include section.sp
.include ../build/ctrl/biquad_ctrl.sp

* reset released at trst; the first write goes to (code1, qcode1), the second to (code2, qcode2);
* the data lead each rising wr edge by tsetup, and wr stays high for twidth
.param trst=20u twrite1=40u twrite2=80u tsetup=1u twidth=1u
.param code1=0 qcode1=3 code2=16 qcode2=1
.param powerdown1=0 allpass1=0 powerdown2=0 allpass2=0
.func bit(value, position) {floor(value/2**position) - 2*floor(value/2**(position+1))}

* the logic's supply is metered on its own
vlogic vdd vddlogic 0
xctrl wr rst_n c4 c3 c2 c1 c0 q1 q0 pdin apin f4 f3 f2 f1 f0 t3 t2 t1 pd ap_on vddlogic 0 biquad_ctrl

* estimated wire loads of the code lines into the dacs
cwf4 f4 0 5f
cwf3 f3 0 5f
cwf2 f2 0 5f
cwf1 f1 0 5f
cwf0 f0 0 5f
cwt1 t1 0 5f
cwt2 t2 0 5f
cwt3 t3 0 5f
cwpd pd 0 5f
cwapon ap_on 0 5f

* host: reset, then data ahead of each rising wr edge, held to the next write; 1 ns edges, 1 kohm
vrst rsts 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
vwr wrs 0 pwl(0 0 {twrite1} 0 {twrite1+1n} {vdd} {twrite1+twidth} {vdd} {twrite1+twidth+1n} 0
+ {twrite2} 0 {twrite2+1n} {vdd} {twrite2+twidth} {vdd} {twrite2+twidth+1n} 0)
vc4 c4s 0 pwl(0 0 {twrite1-tsetup} 0 {twrite1-tsetup+1n} {vdd*bit(code1,4)} {twrite2-tsetup} {vdd*bit(code1,4)} {twrite2-tsetup+1n} {vdd*bit(code2,4)})
vc3 c3s 0 pwl(0 0 {twrite1-tsetup} 0 {twrite1-tsetup+1n} {vdd*bit(code1,3)} {twrite2-tsetup} {vdd*bit(code1,3)} {twrite2-tsetup+1n} {vdd*bit(code2,3)})
vc2 c2s 0 pwl(0 0 {twrite1-tsetup} 0 {twrite1-tsetup+1n} {vdd*bit(code1,2)} {twrite2-tsetup} {vdd*bit(code1,2)} {twrite2-tsetup+1n} {vdd*bit(code2,2)})
vc1 c1s 0 pwl(0 0 {twrite1-tsetup} 0 {twrite1-tsetup+1n} {vdd*bit(code1,1)} {twrite2-tsetup} {vdd*bit(code1,1)} {twrite2-tsetup+1n} {vdd*bit(code2,1)})
vc0 c0s 0 pwl(0 0 {twrite1-tsetup} 0 {twrite1-tsetup+1n} {vdd*bit(code1,0)} {twrite2-tsetup} {vdd*bit(code1,0)} {twrite2-tsetup+1n} {vdd*bit(code2,0)})
vq1 q1s 0 pwl(0 0 {twrite1-tsetup} 0 {twrite1-tsetup+1n} {vdd*bit(qcode1,1)} {twrite2-tsetup} {vdd*bit(qcode1,1)} {twrite2-tsetup+1n} {vdd*bit(qcode2,1)})
vq0 q0s 0 pwl(0 0 {twrite1-tsetup} 0 {twrite1-tsetup+1n} {vdd*bit(qcode1,0)} {twrite2-tsetup} {vdd*bit(qcode1,0)} {twrite2-tsetup+1n} {vdd*bit(qcode2,0)})
vpdin pdins 0 pwl(0 0 {twrite1-tsetup} 0 {twrite1-tsetup+1n} {vdd*powerdown1} {twrite2-tsetup} {vdd*powerdown1} {twrite2-tsetup+1n} {vdd*powerdown2})
vapin apins 0 pwl(0 0 {twrite1-tsetup} 0 {twrite1-tsetup+1n} {vdd*allpass1} {twrite2-tsetup} {vdd*allpass1} {twrite2-tsetup+1n} {vdd*allpass2})
rc4 c4s c4 1k
rc3 c3s c3 1k
rc2 c2s c2 1k
rc1 c1s c1 1k
rc0 c0s c0 1k
rq1 q1s q1 1k
rq0 q0s q0 1k
rrst rsts rst_n 1k
rpdin pdins pdin 1k
rapin apins apin 1k
rwr wrs wr 1k
