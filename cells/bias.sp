.subckt bias iref vbn vcn vcp ib1 ib2 ib3 ib4 vdd vss

* reference and copies
XMREF iref iref vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; long l keeps leakage below 10 pA at 70 C
XMIB1 ib1 iref vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy of the reference
XMIB2 ib2 iref vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy of the reference
XMIB3 ib3 iref vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy of the reference
XMIB4 ib4 iref vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy of the reference
XMCN vcn iref vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy feeding the vcn leg
XMBN vbn iref vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy feeding the dac unit diode

* vcn leg
XRXN vcn gn vss rhigh w=0.5u l=1235u b=0 ; 4 Mohm, 0.2 V at 50 nA
XMN gn gn vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; the cascode reference size used by every block

* dac unit diode, ten units of 5 nA
XUB0 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit, hv for leakage
XUB1 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit, hv for leakage
XUB2 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit, hv for leakage
XUB3 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit, hv for leakage
XUB4 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit, hv for leakage
XUB5 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit, hv for leakage
XUB6 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit, hv for leakage
XUB7 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit, hv for leakage
XUB8 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit, hv for leakage
XUB9 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit, hv for leakage

* vcp leg, sunk by ten dac units
XMP gp gp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; the cascode reference size used by every block
XRXP gp vcp vss rhigh w=0.5u l=1235u b=0 ; same as xrxn so both levels track
XUP0 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit
XUP1 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit
XUP2 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit
XUP3 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit
XUP4 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit
XUP5 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit
XUP6 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit
XUP7 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit
XUP8 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit
XUP9 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; dac unit

.ends
