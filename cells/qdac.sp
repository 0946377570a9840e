* written by tools/make_dacs.py; edit that

.subckt qdac iin t1 t2 t3 vcn vdd vss iout1 iout5

* complements, thick oxide so that the static leakage is in fA
xip_t1 t1_n t1 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xin_t1 t1_n t1 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xip_t2 t2_n t2 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xin_t2 t2_n t2 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xip_t3 t3_n t3 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xin_t3 t3_n t3 vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* input diode, fifteen hv units of 10.7 na at code 16; the cascodes give them the vds of the copies
xci_0 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_1 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_2 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_3 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_4 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_5 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_6 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_7 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_8 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_9 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_10 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_11 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_12 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_13 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xci_14 iin vcn ui vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xui_0 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_1 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_2 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_3 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_4 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_5 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_6 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_7 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_8 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_9 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_10 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_11 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_12 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_13 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xui_14 ui iin vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* six copies always on
xc0_0 sum vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc0_1 sum vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc0_2 sum vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc0_3 sum vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc0_4 sum vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc0_5 sum vcn u0 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xu0_0 u0 iin vss vss sg13_hv_nmos w=2.015u l=10u ng=1 ad=0.5844p as=0.5844p pd=4.61u ps=4.61u
xu0_1 u0 iin vss vss sg13_hv_nmos w=2.015u l=10u ng=1 ad=0.5844p as=0.5844p pd=4.61u ps=4.61u
xu0_2 u0 iin vss vss sg13_hv_nmos w=2.015u l=10u ng=1 ad=0.5844p as=0.5844p pd=4.61u ps=4.61u
xu0_3 u0 iin vss vss sg13_hv_nmos w=2.015u l=10u ng=1 ad=0.5844p as=0.5844p pd=4.61u ps=4.61u
xu0_4 u0 iin vss vss sg13_hv_nmos w=2.015u l=10u ng=1 ad=0.5844p as=0.5844p pd=4.61u ps=4.61u
xu0_5 u0 iin vss vss sg13_hv_nmos w=2.015u l=10u ng=1 ad=0.5844p as=0.5844p pd=4.61u ps=4.61u

* each setting steers its copies to the output or to the dump, off at negative vgs
* t1, 4 units
xs1 sum t1 c1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xd1 vdd t1_n c1 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc1_0 c1 vcn u1 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc1_1 c1 vcn u1 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc1_2 c1 vcn u1 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc1_3 c1 vcn u1 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xu1_0 u1 iin vss vss sg13_hv_nmos w=1.965u l=10u ng=1 ad=0.5698p as=0.5698p pd=4.51u ps=4.51u
xu1_1 u1 iin vss vss sg13_hv_nmos w=1.965u l=10u ng=1 ad=0.5698p as=0.5698p pd=4.51u ps=4.51u
xu1_2 u1 iin vss vss sg13_hv_nmos w=1.965u l=10u ng=1 ad=0.5698p as=0.5698p pd=4.51u ps=4.51u
xu1_3 u1 iin vss vss sg13_hv_nmos w=1.965u l=10u ng=1 ad=0.5698p as=0.5698p pd=4.51u ps=4.51u

* t2, 5 units
xs2 sum t2 c2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xd2 vdd t2_n c2 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc2_0 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc2_1 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc2_2 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc2_3 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc2_4 c2 vcn u2 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xu2_0 u2 iin vss vss sg13_hv_nmos w=1.94u l=10u ng=1 ad=0.5626p as=0.5626p pd=4.46u ps=4.46u
xu2_1 u2 iin vss vss sg13_hv_nmos w=1.94u l=10u ng=1 ad=0.5626p as=0.5626p pd=4.46u ps=4.46u
xu2_2 u2 iin vss vss sg13_hv_nmos w=1.94u l=10u ng=1 ad=0.5626p as=0.5626p pd=4.46u ps=4.46u
xu2_3 u2 iin vss vss sg13_hv_nmos w=1.94u l=10u ng=1 ad=0.5626p as=0.5626p pd=4.46u ps=4.46u
xu2_4 u2 iin vss vss sg13_hv_nmos w=1.94u l=10u ng=1 ad=0.5626p as=0.5626p pd=4.46u ps=4.46u

* t3, 6 units
xs3 sum t3 c3 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xd3 vdd t3_n c3 vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_0 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_1 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_2 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_3 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_4 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xc3_5 c3 vcn u3 vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xu3_0 u3 iin vss vss sg13_hv_nmos w=1.975u l=10u ng=1 ad=0.5727p as=0.5727p pd=4.53u ps=4.53u
xu3_1 u3 iin vss vss sg13_hv_nmos w=1.975u l=10u ng=1 ad=0.5727p as=0.5727p pd=4.53u ps=4.53u
xu3_2 u3 iin vss vss sg13_hv_nmos w=1.975u l=10u ng=1 ad=0.5727p as=0.5727p pd=4.53u ps=4.53u
xu3_3 u3 iin vss vss sg13_hv_nmos w=1.975u l=10u ng=1 ad=0.5727p as=0.5727p pd=4.53u ps=4.53u
xu3_4 u3 iin vss vss sg13_hv_nmos w=1.975u l=10u ng=1 ad=0.5727p as=0.5727p pd=4.53u ps=4.53u
xu3_5 u3 iin vss vss sg13_hv_nmos w=1.975u l=10u ng=1 ad=0.5727p as=0.5727p pd=4.53u ps=4.53u

* divide by four at the output, long l for output resistance and leakage
xms_0 sum sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xms_1 sum sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xms_2 sum sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xms_3 sum sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm_1 iout1 sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* the all-pass path's damping ota and its gm load run whenever the section runs and only its
* buffer follows ap_on: with their tails cut as well, gmin stepping failed on the floating
* nodes of the two otas and the operating point fell back to an unsettled all-off state
xm_5 iout5 sum vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

.ends qdac
