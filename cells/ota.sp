.subckt ota inp inn z zc itail vcn vcp vdd vss

* tail reference, eight units
xtail_diode_1 itail itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ hv for leakage at fast, long l for matching
xtail_diode_2 itail itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_diode_3 itail itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_diode_4 itail itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_diode_5 itail itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_diode_6 itail itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_diode_7 itail itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_diode_8 itail itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit

* tails split 2:3:3
xtail_center_1 source_center itail vss vss sg13_hv_nmos w=1.9u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_center_2 source_center itail vss vss sg13_hv_nmos w=1.9u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_plus_1 source_plus itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_plus_2 source_plus itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_plus_3 source_plus itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_minus_1 source_minus itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_minus_2 source_minus itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xtail_minus_3 source_minus itail vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit

* input triplet
xpair_center_p drain_p inp source_center vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ w/l 1 keeps ic below 0.1 at 82 na
xpair_center_n drain_n inn source_center vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ same
xpair_plus_p drain_p inp source_plus vss sg13_lv_nmos w=20u l=2u ng=10 ad=5.8p as=5.8p pd=40.58u ps=40.58u $ ten units, offset n UT ln 10
xpair_plus_n drain_n inn source_plus vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xpair_minus_p drain_p inp source_minus vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ unit
xpair_minus_n drain_n inn source_minus vss sg13_lv_nmos w=20u l=2u ng=10 ad=5.8p as=5.8p pd=40.58u ps=40.58u $ ten units, offset n UT ln 10

* pmos mirrors, halved at the outputs
xsource_diode_p_1 drain_p drain_p vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.853p as=0.853p pd=6.46u ps=6.46u $ area for 1/f, pole above 150 khz
xsource_diode_p_2 drain_p drain_p vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.853p as=0.853p pd=6.46u ps=6.46u $ unit
xsource_diode_n_1 drain_n drain_n vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.853p as=0.853p pd=6.46u ps=6.46u $ unit
xsource_diode_n_2 drain_n drain_n vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.853p as=0.853p pd=6.46u ps=6.46u $ unit
xsource_z source_z drain_p vdd vdd sg13_lv_pmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u $ unit
xsource_fold source_fold drain_n vdd vdd sg13_lv_pmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u $ unit
xcopy_source source_copy drain_p vdd vdd sg13_lv_pmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u $ unit

* pmos cascodes
xsource_cascode_z z vcp source_z vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ low vsg leaves the mirror 0.3 v
xsource_cascode_fold sink_gate vcp source_fold vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ same vds as the output copies
xcopy_source_cascode zc vcp source_copy vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ same

* nmos mirror with low-voltage cascodes
xsink_cascode_diode sink_gate vcn sink_diode vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ matches the output vds
xsink_diode sink_diode sink_gate vss vss sg13_hv_nmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u $ hv for leakage at fast
xsink_z sink_z sink_gate vss vss sg13_hv_nmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u $ unit
xsink_cascode_z z vcn sink_z vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ long l against leakage at fast
xcopy_sink sink_copy sink_gate vss vss sg13_hv_nmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u $ unit
xcopy_sink_cascode zc vcn sink_copy vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ same

.ends ota
