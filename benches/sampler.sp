* output sampler, the load of every buffer
.subckt sampler in hold clk clkb vdd vss
cwire in vss 0.3p ; routing to the sampler, estimated
xswn in clk hold vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; minimum length, a few kohm on
xswp in clkb hold vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; twice the nmos width for mid-rail conduction
xhold hold vss cap_cmim w=36.5u l=36.5u ; 2 pF
.ends sampler
