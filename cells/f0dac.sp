.subckt f0dac b4 b3 b2 b1 b0 vbn vcn vdd vss iout2 iout3 iout4 ioutq

* complements
XIP4 b4_n b4 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIN4 b4_n b4 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIP3 b3_n b3 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIN3 b3_n b3 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIP2 b2_n b2 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIN2 b2_n b2 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIP1 b1_n b1 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIN1 b1_n b1 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIP0 b0_n b0 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA
XIN0 b0_n b0 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide, so the static leakage is in fA

* always-on units, sixteen
XC16_0 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_1 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_2 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_3 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_4 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_5 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_6 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_7 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_8 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_9 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_10 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_11 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_12 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_13 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_14 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC16_15 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XU16_0 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_1 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_2 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_3 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_4 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_5 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_6 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_7 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_8 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_9 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_10 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_11 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_12 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_13 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_14 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C
XU16_15 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit, hv because lv leaks nA at 70 C

* bit 4, 16 units
XS4 sum b4 c4 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the output, off at negative vgs
XD4 vdd b4_n c4 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the dump, off at negative vgs
XC4_0 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_1 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_2 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_3 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_4 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_5 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_6 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_7 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_8 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_9 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_10 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_11 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_12 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_13 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_14 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC4_15 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XU4_0 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_1 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_2 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_3 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_4 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_5 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_6 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_7 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_8 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_9 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_10 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_11 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_12 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_13 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_14 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU4_15 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit

* bit 3, 8 units
XS3 sum b3 c3 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the output, off at negative vgs
XD3 vdd b3_n c3 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the dump, off at negative vgs
XC3_0 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC3_1 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC3_2 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC3_3 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC3_4 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC3_5 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC3_6 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC3_7 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XU3_0 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU3_1 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU3_2 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU3_3 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU3_4 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU3_5 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU3_6 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU3_7 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit

* bit 2, 4 units
XS2 sum b2 c2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the output, off at negative vgs
XD2 vdd b2_n c2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the dump, off at negative vgs
XC2_0 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC2_1 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC2_2 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC2_3 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XU2_0 u2 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU2_1 u2 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU2_2 u2 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU2_3 u2 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit

* bit 1, 2 units
XS1 sum b1 c1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the output, off at negative vgs
XD1 vdd b1_n c1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the dump, off at negative vgs
XC1_0 c1 vcn u1 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XC1_1 c1 vcn u1 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XU1_0 u1 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit
XU1_1 u1 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit

* bit 0, 1 unit
XS0 sum b0 c0 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the output, off at negative vgs
XD0 vdd b0_n c0 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; steers to the dump, off at negative vgs
XC0_0 c0 vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode, holds the unit vds whatever the switch does
XU0_0 u0 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 nA unit

* output mirror, quarter units
XMS0 sum sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; long l for output resistance and leakage
XMS1 sum sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; long l for output resistance and leakage
XMS2 sum sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; long l for output resistance and leakage
XMS3 sum sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; long l for output resistance and leakage
XM2 iout2 sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; one quarter unit
XM3 iout3 sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; one quarter unit
XM4 iout4 sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; one quarter unit
XMQ0 ioutq sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; four quarter units
XMQ1 ioutq sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; four quarter units
XMQ2 ioutq sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; four quarter units
XMQ3 ioutq sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; four quarter units

.ends
