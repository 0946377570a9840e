.subckt dda z n p w fb ibias vcn vcp vdd vss

* bias diode, five units of 10 na
xbias_diode_1 ibias ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ hv against leakage at fast, 80 um2 as the ratio of the two tails sets the gain from p and n
xbias_diode_2 ibias ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xbias_diode_3 ibias ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xbias_diode_4 ibias ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xbias_diode_5 ibias ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit

* tails, six units each
xtail_a_1 source_a ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 60 na, single device in the stack so the source can fall to 0.15 v
xtail_a_2 source_a ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xtail_a_3 source_a ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xtail_a_4 source_a ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xtail_a_5 source_a ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xtail_a_6 source_a ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xtail_b_1 source_b ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xtail_b_2 source_b ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xtail_b_3 source_b ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xtail_b_4 source_b ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xtail_b_5 source_b ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xtail_b_6 source_b ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit

* fold bias, three units into a pmos diode
xfold_bias_1 fold_gate ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xfold_bias_2 fold_gate ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xfold_bias_3 fold_gate ibias vss vss sg13_hv_nmos w=4u l=20u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xfold_diode fold_gate fold_gate vdd vdd sg13_lv_pmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 30 na

* input pairs, (z, fb) and (p, n), two units each
xpair_z_1 fold_d z source_a vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ weak inversion at 30 na, area for 1/f
xpair_z_2 fold_d z source_a vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xpair_fb_1 fold_o fb source_a vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xpair_fb_2 fold_o fb source_a vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xpair_p_1 fold_d p source_b vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xpair_p_2 fold_d p source_b vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xpair_n_1 fold_o n source_b vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit
xpair_n_2 fold_o n source_b vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ unit

* fold sources, 90 na: 60 na to the pairs, 30 na down each branch
xfold_source_d fold_d fold_gate vdd vdd sg13_lv_pmos w=6u l=10u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ three diode units
xfold_source_o fold_o fold_gate vdd vdd sg13_lv_pmos w=6u l=10u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u $ same

* pmos cascodes
xcascode_p_d sink_gate vcp fold_d vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ short, the fold node is a low-impedance pole
xcascode_p_o w vcp fold_o vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ same

* nmos mirror with low-voltage cascodes
xcascode_n_d sink_gate vcn sink_d vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as in the ota
xsink_d sink_d sink_gate vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ small gates keep the mirror pole high
xsink_o sink_o sink_gate vss vss sg13_hv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ unit
xcascode_n_o w vcn sink_o vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ same

* phase margin with the sampler switch open
xcw w vss cap_cmim w=18.3u l=18.3u $ 0.5 pF

.ends dda
