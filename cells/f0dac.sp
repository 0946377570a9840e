* written by tools/make_dacs.py; edit that

.subckt f0dac b4 b3 b2 b1 b0 vbn vcn vdd vss iout2 iout3 iout4 iout6 ioutq

* complements, thick oxide so that the static leakage is in fA
xip_b4 b4_n b4 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xin_b4 b4_n b4 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xip_b3 b3_n b3 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xin_b3 b3_n b3 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xip_b2 b2_n b2 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xin_b2 b2_n b2 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xip_b1 b1_n b1 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xin_b1 b1_n b1 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xip_b0 b0_n b0 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xin_b0 b0_n b0 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* sixteen units always on; a unit is a 5 na hv sink, since lv leaks na at 70 c,
* under a cascode that holds its vds whatever the switch does
xc16_0 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_1 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_2 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_3 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_4 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_5 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_6 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_7 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_8 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_9 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_10 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_11 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_12 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_13 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_14 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc16_15 sum vcn u16 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xu16_0 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_1 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_2 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_3 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_4 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_5 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_6 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_7 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_8 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_9 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_10 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_11 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_12 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_13 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_14 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu16_15 u16 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* each bit steers its units to the output or to the dump, off at negative vgs
* b4, 16 units
xs4 sum b4 c4 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xd4 vdd b4_n c4 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_0 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_1 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_2 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_3 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_4 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_5 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_6 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_7 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_8 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_9 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_10 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_11 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_12 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_13 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_14 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc4_15 c4 vcn u4 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xu4_0 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_1 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_2 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_3 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_4 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_5 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_6 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_7 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_8 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_9 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_10 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_11 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_12 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_13 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_14 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu4_15 u4 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* b3, 8 units
xs3 sum b3 c3 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xd3 vdd b3_n c3 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_0 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_1 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_2 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_3 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_4 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_5 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_6 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_7 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xu3_0 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu3_1 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu3_2 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu3_3 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu3_4 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu3_5 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu3_6 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu3_7 u3 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* b2, 4 units
xs2 sum b2 c2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xd2 vdd b2_n c2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc2_0 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc2_1 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc2_2 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc2_3 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xu2_0 u2 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu2_1 u2 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu2_2 u2 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu2_3 u2 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* b1, 2 units
xs1 sum b1 c1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xd1 vdd b1_n c1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc1_0 c1 vcn u1 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc1_1 c1 vcn u1 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xu1_0 u1 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xu1_1 u1 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* b0, 1 unit
xs0 sum b0 c0 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xd0 vdd b0_n c0 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc0_0 c0 vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xu0_0 u0 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* output mirror, a quarter of the sum at each output; 160 um2 a device for matching
* between outputs, long l for output resistance and leakage
xms_0 sum sum vdd vdd sg13_lv_pmos w=8u l=20u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xms_1 sum sum vdd vdd sg13_lv_pmos w=8u l=20u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xms_2 sum sum vdd vdd sg13_lv_pmos w=8u l=20u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xms_3 sum sum vdd vdd sg13_lv_pmos w=8u l=20u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xm_2 iout2 sum vdd vdd sg13_lv_pmos w=8u l=20u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xm_3 iout3 sum vdd vdd sg13_lv_pmos w=8u l=20u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xm_4 iout4 sum vdd vdd sg13_lv_pmos w=8u l=20u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmq_0 ioutq sum vdd vdd sg13_lv_pmos w=8u l=20u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmq_1 ioutq sum vdd vdd sg13_lv_pmos w=8u l=20u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmq_2 ioutq sum vdd vdd sg13_lv_pmos w=8u l=20u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
xmq_3 ioutq sum vdd vdd sg13_lv_pmos w=8u l=20u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
* the all-pass path's gm load, on whenever the section runs (see the q dac)
xm_6 iout6 sum vdd vdd sg13_lv_pmos w=8u l=20u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u

.ends f0dac
