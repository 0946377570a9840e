.subckt qdac iin t1 t2 t3 vcn vdd vss iout1

* complements
XIP1 t1_n t1 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIN1 t1_n t1 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIP2 t2_n t2 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIN2 t2_n t2 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIP3 t3_n t3 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIN3 t3_n t3 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA

* input diode, fifteen units
XCI0 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI1 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI2 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI3 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI4 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI5 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI6 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI7 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI8 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI9 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI10 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI11 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI12 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI13 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XCI14 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, gives the diode units the vds of the copies
XUI0 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI1 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI2 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI3 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI4 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI5 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI6 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI7 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI8 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI9 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI10 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI11 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI12 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI13 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage
XUI14 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 10.7 nA unit at code 16, hv for leakage

* always-on copies, six units
XC0_0 sum vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC0_1 sum vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC0_2 sum vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC0_3 sum vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC0_4 sum vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC0_5 sum vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XU0_0 u0 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU0_1 u0 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU0_2 u0 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU0_3 u0 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU0_4 u0 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU0_5 u0 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy

* t1, 4 units
XS1 sum t1 c1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the output, off at negative vgs
XD1 vdd t1_n c1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the dump, off at negative vgs
XC1_0 c1 vcn u1 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC1_1 c1 vcn u1 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC1_2 c1 vcn u1 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC1_3 c1 vcn u1 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XU1_0 u1 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU1_1 u1 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU1_2 u1 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU1_3 u1 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy

* t2, 5 units
XS2 sum t2 c2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the output, off at negative vgs
XD2 vdd t2_n c2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the dump, off at negative vgs
XC2_0 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC2_1 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC2_2 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC2_3 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC2_4 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XU2_0 u2 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU2_1 u2 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU2_2 u2 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU2_3 u2 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU2_4 u2 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy

* t3, 6 units
XS3 sum t3 c3 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the output, off at negative vgs
XD3 vdd t3_n c3 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the dump, off at negative vgs
XC3_0 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC3_1 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC3_2 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC3_3 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC3_4 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XC3_5 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, as on the input
XU3_0 u3 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU3_1 u3 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU3_2 u3 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU3_3 u3 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU3_4 u3 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy
XU3_5 u3 iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; unit copy

* divide by four at the output
XMS0 sum sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; long l for output resistance and leakage
XMS1 sum sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; long l for output resistance and leakage
XMS2 sum sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; long l for output resistance and leakage
XMS3 sum sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; long l for output resistance and leakage
XM1 iout1 sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; one quarter

.ends
