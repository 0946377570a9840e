* static q decode for the small-signal benches; biquad_ctrl registers the same map
.subckt qdec q1 q0 t1 t2 t3 vdd vss
x1 t1 q1 q0 vdd vss sg13g2_nand2_1 $ t1 low only for q = 3
x2 t2 q1 vdd vss sg13g2_inv_1 $ t2 low for q = 2, 3
x3 t3 q1 q0 vdd vss sg13g2_nor2_1 $ t3 high only for q = 0
.ends qdec
