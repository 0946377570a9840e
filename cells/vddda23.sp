* vddda2 and vddda3 as one leaf, flattened by tools/make_vddda23.py from ota.sp and dda.sp; edit those

.subckt vddda23 in x y zc2 bp lp fb2 fb3 itail2 itail3 ibias2 ibias3 agnd vcn vcp vdd vss

* ota2
xota2_tail_diode_1 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_2 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_3 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_4 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_5 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_6 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_7 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_8 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_9 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_10 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_11 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_12 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_13 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_14 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_15 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_diode_16 itail2 itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_center_1 ota2_source_center itail2 vss vss sg13_hv_nmos w=19u l=10u ng=2 ad=2.755p as=5.51p pd=20.16u ps=40.32u $ 5% narrower: flattens the triplet's gm ripple, 1% range 78 to 85 mv
xota2_tail_center_2 ota2_source_center itail2 vss vss sg13_hv_nmos w=19u l=10u ng=2 ad=2.755p as=5.51p pd=20.16u ps=40.32u
xota2_tail_center_3 ota2_source_center itail2 vss vss sg13_hv_nmos w=19u l=10u ng=2 ad=2.755p as=5.51p pd=20.16u ps=40.32u
xota2_tail_center_4 ota2_source_center itail2 vss vss sg13_hv_nmos w=19u l=10u ng=2 ad=2.755p as=5.51p pd=20.16u ps=40.32u
xota2_tail_plus_1 ota2_source_plus itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_plus_2 ota2_source_plus itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_plus_3 ota2_source_plus itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_plus_4 ota2_source_plus itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_plus_5 ota2_source_plus itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_plus_6 ota2_source_plus itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_minus_1 ota2_source_minus itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_minus_2 ota2_source_minus itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_minus_3 ota2_source_minus itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_minus_4 ota2_source_minus itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_minus_5 ota2_source_minus itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_tail_minus_6 ota2_source_minus itail2 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota2_pair_center_p ota2_drain_p in ota2_source_center vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_center_n ota2_drain_n y ota2_source_center vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_plus_p_1 ota2_drain_p in ota2_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_plus_p_2 ota2_drain_p in ota2_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_plus_p_3 ota2_drain_p in ota2_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_plus_p_4 ota2_drain_p in ota2_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_plus_p_5 ota2_drain_p in ota2_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_plus_p_6 ota2_drain_p in ota2_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_plus_p_7 ota2_drain_p in ota2_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_plus_p_8 ota2_drain_p in ota2_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_plus_p_9 ota2_drain_p in ota2_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_plus_p_10 ota2_drain_p in ota2_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_plus_n ota2_drain_n y ota2_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_minus_p ota2_drain_p in ota2_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_minus_n_1 ota2_drain_n y ota2_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_minus_n_2 ota2_drain_n y ota2_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_minus_n_3 ota2_drain_n y ota2_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_minus_n_4 ota2_drain_n y ota2_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_minus_n_5 ota2_drain_n y ota2_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_minus_n_6 ota2_drain_n y ota2_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_minus_n_7 ota2_drain_n y ota2_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_minus_n_8 ota2_drain_n y ota2_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_minus_n_9 ota2_drain_n y ota2_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_pair_minus_n_10 ota2_drain_n y ota2_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota2_source_diode_p_1 ota2_drain_p ota2_drain_p vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u $ area for 1/f, pole above 150 khz
xota2_source_diode_p_2 ota2_drain_p ota2_drain_p vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u
xota2_source_diode_n_1 ota2_drain_n ota2_drain_n vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u
xota2_source_diode_n_2 ota2_drain_n ota2_drain_n vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u
xota2_source_z ota2_source_z ota2_drain_p vdd vdd sg13_lv_pmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u $ 2.8u against 2.94u sets the half ratio at the output vds
xota2_copy_source ota2_source_copy ota2_drain_p vdd vdd sg13_lv_pmos w=2.77u l=10u ng=1 ad=0.8033p as=0.8033p pd=6.12u ps=6.12u $ 1% narrower than source_z, as copy_sink
xota2_source_fold_1 ota2_source_fold ota2_drain_n vdd vdd sg13_lv_pmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u
xota2_source_fold_2 ota2_source_fold ota2_drain_n vdd vdd sg13_lv_pmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u
xota2_source_cascode_z x vcp ota2_source_z vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ low vsg leaves the mirror 0.3 v
xota2_copy_source_cascode zc2 vcp ota2_source_copy vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xota2_source_cascode_fold ota2_sink_gate vcp ota2_source_fold vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ twice the output width for twice the current
xota2_sink_cascode_diode ota2_sink_gate vcn ota2_sink_diode vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xota2_sink_diode_1 ota2_sink_diode ota2_sink_gate vss vss sg13_hv_nmos w=9.9u l=14.14u ng=1 ad=2.871p as=2.871p pd=20.38u ps=20.38u $ hv for leakage at fast
xota2_sink_diode_2 ota2_sink_diode ota2_sink_gate vss vss sg13_hv_nmos w=9.9u l=14.14u ng=1 ad=2.871p as=2.871p pd=20.38u ps=20.38u
xota2_sink_z ota2_sink_z ota2_sink_gate vss vss sg13_hv_nmos w=9.9u l=14.14u ng=1 ad=2.871p as=2.871p pd=20.38u ps=20.38u
xota2_sink_cascode_z x vcn ota2_sink_z vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ long l against leakage at fast
xota2_copy_sink ota2_sink_copy ota2_sink_gate vss vss sg13_hv_nmos w=9.8u l=14.14u ng=1 ad=2.842p as=2.842p pd=20.18u ps=20.18u
xota2_copy_sink_cascode zc2 vcn ota2_sink_copy vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* dda2
xdda2_bias_diode_1 ibias2 ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ hv against leakage at fast, 80 um2 as the ratio of the two tails sets the gain from p and n
xdda2_bias_diode_2 ibias2 ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_bias_diode_3 ibias2 ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_bias_diode_4 ibias2 ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_bias_diode_5 ibias2 ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_tail_a_1 dda2_source_a ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 60 na, single device in the stack so the source can fall to 0.15 v
xdda2_tail_a_2 dda2_source_a ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_tail_a_3 dda2_source_a ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_tail_a_4 dda2_source_a ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_tail_a_5 dda2_source_a ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_tail_a_6 dda2_source_a ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_tail_b_1 dda2_source_b ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_tail_b_2 dda2_source_b ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_tail_b_3 dda2_source_b ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_tail_b_4 dda2_source_b ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_tail_b_5 dda2_source_b ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_tail_b_6 dda2_source_b ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_fold_bias_1 dda2_fold_gate ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_fold_bias_2 dda2_fold_gate ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_fold_bias_3 dda2_fold_gate ibias2 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_fold_diode dda2_fold_gate dda2_fold_gate vdd vdd sg13_lv_pmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 30 na
xdda2_pair_z_1 dda2_fold_d x dda2_source_a vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ weak inversion at 30 na, area for 1/f
xdda2_pair_z_2 dda2_fold_d x dda2_source_a vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_pair_fb_1 dda2_fold_o fb2 dda2_source_a vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_pair_fb_2 dda2_fold_o fb2 dda2_source_a vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_pair_p_1 dda2_fold_d agnd dda2_source_b vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_pair_p_2 dda2_fold_d agnd dda2_source_b vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_pair_n_1 dda2_fold_o agnd dda2_source_b vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_pair_n_2 dda2_fold_o agnd dda2_source_b vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda2_fold_source_d dda2_fold_d dda2_fold_gate vdd vdd sg13_lv_pmos w=6u l=10u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ three diode units
xdda2_fold_source_o dda2_fold_o dda2_fold_gate vdd vdd sg13_lv_pmos w=6u l=10u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ same
xdda2_cascode_p_d dda2_sink_gate vcp dda2_fold_d vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ short, the fold node is a low-impedance pole
xdda2_cascode_p_o bp vcp dda2_fold_o vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ same
xdda2_cascode_n_d dda2_sink_gate vcn dda2_sink_d vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as in the ota
xdda2_sink_d dda2_sink_d dda2_sink_gate vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ small gates keep the mirror pole high
xdda2_sink_o dda2_sink_o dda2_sink_gate vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unit
xdda2_cascode_n_o bp vcn dda2_sink_o vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ same
xdda2_cw bp vss cap_cmim w=18.3u l=18.3u $ 0.5 pF

* ota3
xota3_tail_diode_1 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_2 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_3 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_4 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_5 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_6 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_7 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_8 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_9 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_10 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_11 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_12 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_13 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_14 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_15 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_diode_16 itail3 itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_center_1 ota3_source_center itail3 vss vss sg13_hv_nmos w=19u l=10u ng=2 ad=2.755p as=5.51p pd=20.16u ps=40.32u $ 5% narrower: flattens the triplet's gm ripple, 1% range 78 to 85 mv
xota3_tail_center_2 ota3_source_center itail3 vss vss sg13_hv_nmos w=19u l=10u ng=2 ad=2.755p as=5.51p pd=20.16u ps=40.32u
xota3_tail_center_3 ota3_source_center itail3 vss vss sg13_hv_nmos w=19u l=10u ng=2 ad=2.755p as=5.51p pd=20.16u ps=40.32u
xota3_tail_center_4 ota3_source_center itail3 vss vss sg13_hv_nmos w=19u l=10u ng=2 ad=2.755p as=5.51p pd=20.16u ps=40.32u
xota3_tail_plus_1 ota3_source_plus itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_plus_2 ota3_source_plus itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_plus_3 ota3_source_plus itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_plus_4 ota3_source_plus itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_plus_5 ota3_source_plus itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_plus_6 ota3_source_plus itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_minus_1 ota3_source_minus itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_minus_2 ota3_source_minus itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_minus_3 ota3_source_minus itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_minus_4 ota3_source_minus itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_minus_5 ota3_source_minus itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_tail_minus_6 ota3_source_minus itail3 vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=2.9p as=5.8p pd=21.16u ps=42.32u
xota3_pair_center_p ota3_drain_p x ota3_source_center vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_center_n ota3_drain_n agnd ota3_source_center vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_plus_p_1 ota3_drain_p x ota3_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_plus_p_2 ota3_drain_p x ota3_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_plus_p_3 ota3_drain_p x ota3_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_plus_p_4 ota3_drain_p x ota3_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_plus_p_5 ota3_drain_p x ota3_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_plus_p_6 ota3_drain_p x ota3_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_plus_p_7 ota3_drain_p x ota3_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_plus_p_8 ota3_drain_p x ota3_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_plus_p_9 ota3_drain_p x ota3_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_plus_p_10 ota3_drain_p x ota3_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_plus_n ota3_drain_n agnd ota3_source_plus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_minus_p ota3_drain_p x ota3_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_minus_n_1 ota3_drain_n agnd ota3_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_minus_n_2 ota3_drain_n agnd ota3_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_minus_n_3 ota3_drain_n agnd ota3_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_minus_n_4 ota3_drain_n agnd ota3_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_minus_n_5 ota3_drain_n agnd ota3_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_minus_n_6 ota3_drain_n agnd ota3_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_minus_n_7 ota3_drain_n agnd ota3_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_minus_n_8 ota3_drain_n agnd ota3_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_minus_n_9 ota3_drain_n agnd ota3_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_pair_minus_n_10 ota3_drain_n agnd ota3_source_minus vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xota3_source_diode_p_1 ota3_drain_p ota3_drain_p vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u $ area for 1/f, pole above 150 khz
xota3_source_diode_p_2 ota3_drain_p ota3_drain_p vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u
xota3_source_diode_n_1 ota3_drain_n ota3_drain_n vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u
xota3_source_diode_n_2 ota3_drain_n ota3_drain_n vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u
xota3_source_z ota3_source_z ota3_drain_p vdd vdd sg13_lv_pmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u $ 2.8u against 2.94u sets the half ratio at the output vds
xota3_source_fold_1 ota3_source_fold ota3_drain_n vdd vdd sg13_lv_pmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u
xota3_source_fold_2 ota3_source_fold ota3_drain_n vdd vdd sg13_lv_pmos w=2.8u l=10u ng=1 ad=0.812p as=0.812p pd=6.18u ps=6.18u
xota3_source_cascode_z y vcp ota3_source_z vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ low vsg leaves the mirror 0.3 v
xota3_source_cascode_fold ota3_sink_gate vcp ota3_source_fold vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ twice the output width for twice the current
xota3_sink_cascode_diode ota3_sink_gate vcn ota3_sink_diode vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xota3_sink_diode_1 ota3_sink_diode ota3_sink_gate vss vss sg13_hv_nmos w=9.9u l=14.14u ng=1 ad=2.871p as=2.871p pd=20.38u ps=20.38u $ hv for leakage at fast
xota3_sink_diode_2 ota3_sink_diode ota3_sink_gate vss vss sg13_hv_nmos w=9.9u l=14.14u ng=1 ad=2.871p as=2.871p pd=20.38u ps=20.38u
xota3_sink_z ota3_sink_z ota3_sink_gate vss vss sg13_hv_nmos w=9.9u l=14.14u ng=1 ad=2.871p as=2.871p pd=20.38u ps=20.38u
xota3_sink_cascode_z y vcn ota3_sink_z vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ long l against leakage at fast

* dda3
xdda3_bias_diode_1 ibias3 ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ hv against leakage at fast, 80 um2 as the ratio of the two tails sets the gain from p and n
xdda3_bias_diode_2 ibias3 ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_bias_diode_3 ibias3 ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_bias_diode_4 ibias3 ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_bias_diode_5 ibias3 ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_tail_a_1 dda3_source_a ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 60 na, single device in the stack so the source can fall to 0.15 v
xdda3_tail_a_2 dda3_source_a ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_tail_a_3 dda3_source_a ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_tail_a_4 dda3_source_a ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_tail_a_5 dda3_source_a ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_tail_a_6 dda3_source_a ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_tail_b_1 dda3_source_b ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_tail_b_2 dda3_source_b ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_tail_b_3 dda3_source_b ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_tail_b_4 dda3_source_b ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_tail_b_5 dda3_source_b ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_tail_b_6 dda3_source_b ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_fold_bias_1 dda3_fold_gate ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_fold_bias_2 dda3_fold_gate ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_fold_bias_3 dda3_fold_gate ibias3 vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_fold_diode dda3_fold_gate dda3_fold_gate vdd vdd sg13_lv_pmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 30 na
xdda3_pair_z_1 dda3_fold_d y dda3_source_a vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ weak inversion at 30 na, area for 1/f
xdda3_pair_z_2 dda3_fold_d y dda3_source_a vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_pair_fb_1 dda3_fold_o fb3 dda3_source_a vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_pair_fb_2 dda3_fold_o fb3 dda3_source_a vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_pair_p_1 dda3_fold_d agnd dda3_source_b vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_pair_p_2 dda3_fold_d agnd dda3_source_b vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_pair_n_1 dda3_fold_o agnd dda3_source_b vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_pair_n_2 dda3_fold_o agnd dda3_source_b vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xdda3_fold_source_d dda3_fold_d dda3_fold_gate vdd vdd sg13_lv_pmos w=6u l=10u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ three diode units
xdda3_fold_source_o dda3_fold_o dda3_fold_gate vdd vdd sg13_lv_pmos w=6u l=10u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ same
xdda3_cascode_p_d dda3_sink_gate vcp dda3_fold_d vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ short, the fold node is a low-impedance pole
xdda3_cascode_p_o lp vcp dda3_fold_o vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ same
xdda3_cascode_n_d dda3_sink_gate vcn dda3_sink_d vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as in the ota
xdda3_sink_d dda3_sink_d dda3_sink_gate vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ small gates keep the mirror pole high
xdda3_sink_o dda3_sink_o dda3_sink_gate vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unit
xdda3_cascode_n_o lp vcn dda3_sink_o vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ same
xdda3_cw lp vss cap_cmim w=18.3u l=18.3u $ 0.5 pF

* dummies at the ends of the drawn rows, every terminal on its rail
xdummy_tail_1 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_2 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_3 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_4 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_5 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_6 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_7 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_8 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_9 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_10 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_11 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_12 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_13 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_14 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_15 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_tail_16 vss vss vss vss sg13_hv_nmos w=10u l=10u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdummy_pair_1 vss vss vss vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xdummy_pair_2 vss vss vss vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xdummy_pair_3 vss vss vss vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xdummy_pair_4 vss vss vss vss sg13_lv_nmos w=5u l=5u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xdummy_sink_1 vss vss vss vss sg13_hv_nmos w=9.9u l=14.14u ng=1 ad=2.871p as=2.871p pd=20.38u ps=20.38u
xdummy_sink_2 vss vss vss vss sg13_hv_nmos w=9.9u l=14.14u ng=1 ad=2.871p as=2.871p pd=20.38u ps=20.38u
xdummy_source_1 vdd vdd vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u
xdummy_source_2 vdd vdd vdd vdd sg13_lv_pmos w=2.94u l=10u ng=1 ad=0.8526p as=0.8526p pd=6.46u ps=6.46u
xdummy_dda_bias_1 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_2 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_3 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_4 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_5 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_6 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_7 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_8 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_9 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_10 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_11 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_12 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_13 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_bias_14 vss vss vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_pair_1 vss vss vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_pair_2 vss vss vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_pair_3 vss vss vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_pair_4 vss vss vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xdummy_dda_sink_1 vss vss vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdummy_dda_sink_2 vss vss vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdummy_dda_sink_3 vss vss vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdummy_dda_sink_4 vss vss vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdummy_dda_source_1 vdd vdd vdd vdd sg13_lv_pmos w=6u l=10u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xdummy_dda_source_2 vdd vdd vdd vdd sg13_lv_pmos w=6u l=10u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xdummy_dda_source_3 vdd vdd vdd vdd sg13_lv_pmos w=6u l=10u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
xdummy_dda_source_4 vdd vdd vdd vdd sg13_lv_pmos w=6u l=10u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u

* ties of the drawn rows
xtie_sub_1 vss vss ptap1 w=196.74u l=0.78u
xtie_sub_2 vss vss ptap1 w=196.74u l=0.78u
xtie_sub_3 vss vss ptap1 w=196.74u l=0.78u
xtie_sub_4 vss vss ptap1 w=196.74u l=0.78u
xtie_sub_5 vss vss ptap1 w=196.74u l=0.78u
xtie_sub_6 vss vss ptap1 w=164.18u l=0.78u
xtie_sub_7 vss vss ptap1 w=192.42u l=0.78u
xtie_sub_8 vss vss ptap1 w=192.42u l=0.78u
xtie_sub_9 vss vss ptap1 w=192.42u l=0.78u
xtie_sub_10 vss vss ptap1 w=192.42u l=0.78u
xtie_sub_11 vss vss ptap1 w=192.42u l=0.78u
xtie_sub_12 vss vss ptap1 w=192.42u l=0.78u
xtie_sub_13 vss vss ptap1 w=139.68u l=0.78u
xtie_sub_14 vss vss ptap1 w=33.7u l=0.78u
xtie_sub_15 vss vss ptap1 w=33.7u l=0.78u
xtie_sub_16 vss vss ptap1 w=27.3u l=0.78u
xtie_sub_17 vss vss ptap1 w=22.02u l=0.78u
xtie_sub_18 vss vss ptap1 w=22.02u l=0.78u
xtie_sub_19 vss vss ptap1 w=11.46u l=0.78u
xtie_sub_20 vss vss ptap1 w=11.46u l=0.78u
xtie_well_1 vdd vdd ntap1 w=192.66u l=1u
xtie_well_2 vdd vdd ntap1 w=57.3u l=1u
xtie_well_3 vdd vdd ntap1 w=57.3u l=1u
xtie_well_4 vdd vdd ntap1 w=12.3u l=1u
xtie_well_5 vdd vdd ntap1 w=10.02u l=1u
.ends vddda23
