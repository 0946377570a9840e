.subckt ota inp inn z zc itail vcn vcp vdd vss

* tail reference, sixteen half units of 200 um2 gate each; hv against leakage at fast, area for matching
* every tail device is a half unit (ng=2 of 10u fingers), so each set of units can be placed about one centroid
xtail_diode_1 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_2 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_3 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_4 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_5 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_6 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_7 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_8 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_9 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_10 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_11 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_12 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_13 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_14 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_15 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_diode_16 itail itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u

* tails split 2:3:3, four, six and six half units
xtail_center_1 source_center itail vss vss sg13_hv_nmos w=19u l=10u ng=2 ad=2.755p as=5.51p pd=20.16u ps=40.32u $ 5% narrower: flattens the triplet's gm ripple, 1% range 78 to 85 mv
xtail_center_2 source_center itail vss vss sg13_hv_nmos w=19u l=10u ng=2 ad=2.755p as=5.51p pd=20.16u ps=40.32u
xtail_center_3 source_center itail vss vss sg13_hv_nmos w=19u l=10u ng=2 ad=2.755p as=5.51p pd=20.16u ps=40.32u
xtail_center_4 source_center itail vss vss sg13_hv_nmos w=19u l=10u ng=2 ad=2.755p as=5.51p pd=20.16u ps=40.32u
xtail_plus_1 source_plus itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_plus_2 source_plus itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_plus_3 source_plus itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_plus_4 source_plus itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_plus_5 source_plus itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_plus_6 source_plus itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_minus_1 source_minus itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_minus_2 source_minus itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_minus_3 source_minus itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_minus_4 source_minus itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_minus_5 source_minus itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xtail_minus_6 source_minus itail vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u

* input triplet, 5u x 5u units: w/l 1 keeps ic below 0.1 at 82 na, area for offset and 1/f
xpair_center_p drain_p inp source_center vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_center_n drain_n inn source_center vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u

* plus pair, ten units on inp: offset n ut ln 10
xpair_plus_p_1 drain_p inp source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_plus_p_2 drain_p inp source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_plus_p_3 drain_p inp source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_plus_p_4 drain_p inp source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_plus_p_5 drain_p inp source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_plus_p_6 drain_p inp source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_plus_p_7 drain_p inp source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_plus_p_8 drain_p inp source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_plus_p_9 drain_p inp source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_plus_p_10 drain_p inp source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_plus_n drain_n inn source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u

* minus pair, ten units on inn
xpair_minus_p drain_p inp source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_minus_n_1 drain_n inn source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_minus_n_2 drain_n inn source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_minus_n_3 drain_n inn source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_minus_n_4 drain_n inn source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_minus_n_5 drain_n inn source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_minus_n_6 drain_n inn source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_minus_n_7 drain_n inn source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_minus_n_8 drain_n inn source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_minus_n_9 drain_n inn source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xpair_minus_n_10 drain_n inn source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u

* pmos mirrors: z and copy get half of each side, the fold gets all of drain_n
xsource_diode_p_1 drain_p drain_p vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u $ area for 1/f, pole above 150 khz
xsource_diode_p_2 drain_p drain_p vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u
xsource_diode_n_1 drain_n drain_n vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u
xsource_diode_n_2 drain_n drain_n vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u
xsource_z source_z drain_p vdd vdd sg13_lv_pmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u $ 2.8u against 2.94u sets the half ratio at the output vds
xcopy_source source_copy drain_p vdd vdd sg13_lv_pmos w=2.77u l=10u ng=1 ad=0.8033p as=0.8033p pd=6.12u ps=6.12u $ 1% narrower than source_z, as copy_sink
xsource_fold_1 source_fold drain_n vdd vdd sg13_lv_pmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u
xsource_fold_2 source_fold drain_n vdd vdd sg13_lv_pmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u

* pmos cascodes
xsource_cascode_z z vcp source_z vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ low vsg leaves the mirror 0.3 v
xcopy_source_cascode zc vcp source_copy vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsource_cascode_fold sink_gate vcp source_fold vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ twice the output width for twice the current

* nmos mirror, 2:1 into z and copy, with low-voltage cascodes
* two diode units at twice the current raise the gate pole, so the units can be 140 um2 for the
* match of the copy to z and to ota4, which sets the notch depth
xsink_cascode_diode sink_gate vcn sink_diode vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xsink_diode_1 sink_diode sink_gate vss vss sg13_hv_nmos w=9.9u l=14.14u ng=1 ad=2.871p as=2.871p pd=20.38u ps=20.38u $ hv for leakage at fast
xsink_diode_2 sink_diode sink_gate vss vss sg13_hv_nmos w=9.9u l=14.14u ng=1 ad=2.871p as=2.871p pd=20.38u ps=20.38u
xsink_z sink_z sink_gate vss vss sg13_hv_nmos w=9.9u l=14.14u ng=1 ad=2.871p as=2.871p pd=20.38u ps=20.38u
xsink_cascode_z z vcn sink_z vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ long l against leakage at fast
* the copy is made 1% weaker than z on both sides: the capacitance at z (its cmim and ota4's gates)
* leaks about 2% of bp into hp at f0, and the copies of ota1 and ota2 take it back at q = 1
xcopy_sink sink_copy sink_gate vss vss sg13_hv_nmos w=9.8u l=14.14u ng=1 ad=2.842p as=2.842p pd=20.18u ps=20.18u
xcopy_sink_cascode zc vcn sink_copy vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

.ends ota
