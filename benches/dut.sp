* biquad with static codes through the q decode
.include section.sp
.include ../cells/qdec.sp

.param code=16 qcode=1 tcode=20u preset=0 powerdown=0 allpass=0
.param f4bit={floor(code/16)}
.param f3bit={floor(code/8)-2*floor(code/16)}
.param f2bit={floor(code/4)-2*floor(code/8)}
.param f1bit={floor(code/2)-2*floor(code/4)}
.param f0bit={code-2*floor(code/2)}
.param q1bit={floor(qcode/2)}
.param q0bit={qcode-2*floor(qcode/2)}

xqdec q1 q0 t1 t2 t3 vdd 0 qdec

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

* modes, static; the control logic holds the all-pass off in power-down
vpd pds 0 dc {vdd*powerdown}
vapon aps 0 dc {vdd*allpass*(1-powerdown)}
rpd pds pd 1k
rapon aps ap_on 1k
