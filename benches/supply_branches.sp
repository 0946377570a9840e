* supply current of each block; written by tools/make_supply_branches.py from the cells

.save all @n.xdut.xbias.xip_pd.nsg13_hv_pmos[ids] @n.xdut.xbias.xip_ap.nsg13_hv_pmos[ids] @n.xdut.xbias.xmref.nsg13_lv_pmos[ids] @n.xdut.xbias.xhold.nsg13_hv_pmos[ids] @n.xdut.xbias.xmib1.nsg13_lv_pmos[ids] @n.xdut.xbias.xmib2.nsg13_lv_pmos[ids] @n.xdut.xbias.xmib3.nsg13_lv_pmos[ids] @n.xdut.xbias.xmib4.nsg13_lv_pmos[ids] @n.xdut.xbias.xmcn.nsg13_lv_pmos[ids] @n.xdut.xbias.xmbn.nsg13_lv_pmos[ids] @n.xdut.xbias.xhold5.nsg13_hv_pmos[ids] @n.xdut.xbias.xmib5.nsg13_lv_pmos[ids] @n.xdut.xbias.xkeep5.nsg13_lv_pmos[ids] @n.xdut.xbias.xmp.nsg13_lv_pmos[ids] @n.xdut.xf0dac.xip_b4.nsg13_hv_pmos[ids] @n.xdut.xf0dac.xip_b3.nsg13_hv_pmos[ids] @n.xdut.xf0dac.xip_b2.nsg13_hv_pmos[ids] @n.xdut.xf0dac.xip_b1.nsg13_hv_pmos[ids] @n.xdut.xf0dac.xip_b0.nsg13_hv_pmos[ids] @n.xdut.xf0dac.xd4.nsg13_lv_nmos[ids] @n.xdut.xf0dac.xd3.nsg13_lv_nmos[ids] @n.xdut.xf0dac.xd2.nsg13_lv_nmos[ids] @n.xdut.xf0dac.xd1.nsg13_lv_nmos[ids] @n.xdut.xf0dac.xd0.nsg13_lv_nmos[ids] @n.xdut.xf0dac.xms_0.nsg13_lv_pmos[ids] @n.xdut.xf0dac.xms_1.nsg13_lv_pmos[ids] @n.xdut.xf0dac.xms_2.nsg13_lv_pmos[ids] @n.xdut.xf0dac.xms_3.nsg13_lv_pmos[ids] @n.xdut.xf0dac.xm_2.nsg13_lv_pmos[ids] @n.xdut.xf0dac.xm_3.nsg13_lv_pmos[ids] @n.xdut.xf0dac.xm_4.nsg13_lv_pmos[ids] @n.xdut.xf0dac.xmq_0.nsg13_lv_pmos[ids] @n.xdut.xf0dac.xmq_1.nsg13_lv_pmos[ids] @n.xdut.xf0dac.xmq_2.nsg13_lv_pmos[ids] @n.xdut.xf0dac.xmq_3.nsg13_lv_pmos[ids] @n.xdut.xf0dac.xm_6.nsg13_lv_pmos[ids] @n.xdut.xqdac.xip_t1.nsg13_hv_pmos[ids] @n.xdut.xqdac.xip_t2.nsg13_hv_pmos[ids] @n.xdut.xqdac.xip_t3.nsg13_hv_pmos[ids] @n.xdut.xqdac.xd1.nsg13_lv_nmos[ids] @n.xdut.xqdac.xd2.nsg13_lv_nmos[ids] @n.xdut.xqdac.xd3.nsg13_lv_nmos[ids] @n.xdut.xqdac.xms_0.nsg13_lv_pmos[ids] @n.xdut.xqdac.xms_1.nsg13_lv_pmos[ids] @n.xdut.xqdac.xms_2.nsg13_lv_pmos[ids] @n.xdut.xqdac.xms_3.nsg13_lv_pmos[ids] @n.xdut.xqdac.xm_1.nsg13_lv_pmos[ids] @n.xdut.xqdac.xm_5.nsg13_lv_pmos[ids] @n.xdut.xvddda1.xota.xsource_diode_p_1.nsg13_lv_pmos[ids] @n.xdut.xvddda1.xota.xsource_diode_p_2.nsg13_lv_pmos[ids] @n.xdut.xvddda1.xota.xsource_diode_n_1.nsg13_lv_pmos[ids] @n.xdut.xvddda1.xota.xsource_diode_n_2.nsg13_lv_pmos[ids] @n.xdut.xvddda1.xota.xsource_z.nsg13_lv_pmos[ids] @n.xdut.xvddda1.xota.xcopy_source.nsg13_lv_pmos[ids] @n.xdut.xvddda1.xota.xsource_fold_1.nsg13_lv_pmos[ids] @n.xdut.xvddda1.xota.xsource_fold_2.nsg13_lv_pmos[ids] @n.xdut.xvddda1.xdda.xfold_diode.nsg13_lv_pmos[ids] @n.xdut.xvddda1.xdda.xfold_source_d.nsg13_lv_pmos[ids] @n.xdut.xvddda1.xdda.xfold_source_o.nsg13_lv_pmos[ids] @n.xdut.xvddda4.xota.xsource_diode_p_1.nsg13_lv_pmos[ids] @n.xdut.xvddda4.xota.xsource_diode_p_2.nsg13_lv_pmos[ids] @n.xdut.xvddda4.xota.xsource_diode_n_1.nsg13_lv_pmos[ids] @n.xdut.xvddda4.xota.xsource_diode_n_2.nsg13_lv_pmos[ids] @n.xdut.xvddda4.xota.xsource_z.nsg13_lv_pmos[ids] @n.xdut.xvddda4.xota.xcopy_source.nsg13_lv_pmos[ids] @n.xdut.xvddda4.xota.xsource_fold_1.nsg13_lv_pmos[ids] @n.xdut.xvddda4.xota.xsource_fold_2.nsg13_lv_pmos[ids] @n.xdut.xvddda4.xota.xcopy_source_cascode.nsg13_lv_pmos[ids] @n.xdut.xvddda4.xota.xcopy_sink_cascode.nsg13_lv_nmos[ids] @n.xdut.xvddda4.xdda.xfold_diode.nsg13_lv_pmos[ids] @n.xdut.xvddda4.xdda.xfold_source_d.nsg13_lv_pmos[ids] @n.xdut.xvddda4.xdda.xfold_source_o.nsg13_lv_pmos[ids] @n.xdut.xota5.xsource_diode_p_1.nsg13_lv_pmos[ids] @n.xdut.xota5.xsource_diode_p_2.nsg13_lv_pmos[ids] @n.xdut.xota5.xsource_diode_n_1.nsg13_lv_pmos[ids] @n.xdut.xota5.xsource_diode_n_2.nsg13_lv_pmos[ids] @n.xdut.xota5.xsource_z.nsg13_lv_pmos[ids] @n.xdut.xota5.xcopy_source.nsg13_lv_pmos[ids] @n.xdut.xota5.xsource_fold_1.nsg13_lv_pmos[ids] @n.xdut.xota5.xsource_fold_2.nsg13_lv_pmos[ids] @n.xdut.xota5.xcopy_source_cascode.nsg13_lv_pmos[ids] @n.xdut.xota5.xcopy_sink_cascode.nsg13_lv_nmos[ids] @n.xdut.xota6.xsource_diode_p_1.nsg13_lv_pmos[ids] @n.xdut.xota6.xsource_diode_p_2.nsg13_lv_pmos[ids] @n.xdut.xota6.xsource_diode_n_1.nsg13_lv_pmos[ids] @n.xdut.xota6.xsource_diode_n_2.nsg13_lv_pmos[ids] @n.xdut.xota6.xsource_z.nsg13_lv_pmos[ids] @n.xdut.xota6.xcopy_source.nsg13_lv_pmos[ids] @n.xdut.xota6.xsource_fold_1.nsg13_lv_pmos[ids] @n.xdut.xota6.xsource_fold_2.nsg13_lv_pmos[ids] @n.xdut.xota6.xcopy_source_cascode.nsg13_lv_pmos[ids] @n.xdut.xota6.xcopy_sink_cascode.nsg13_lv_nmos[ids] @n.xdut.xdda5.xfold_diode.nsg13_lv_pmos[ids] @n.xdut.xdda5.xfold_source_d.nsg13_lv_pmos[ids] @n.xdut.xdda5.xfold_source_o.nsg13_lv_pmos[ids] @n.xdut.xpark.xip_pd.nsg13_hv_pmos[ids] @n.xdut.xpark.xip_ap.nsg13_hv_pmos[ids]

.control
let branch = 0 * time
let branch = branch + @n.xdut.xbias.xip_pd.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xbias.xip_ap.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xbias.xmref.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xbias.xhold.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xbias.xmib1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xbias.xmib2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xbias.xmib3.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xbias.xmib4.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xbias.xmcn.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xbias.xmbn.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xbias.xhold5.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xbias.xmib5.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xbias.xkeep5.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xbias.xmp.nsg13_lv_pmos[ids]
meas tran bias_avg avg branch from=5m to=6m
let bias_na = bias_avg * 1e9
echo "bias_na = $&bias_na"
let branch = 0 * time
let branch = branch + @n.xdut.xf0dac.xip_b4.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xip_b3.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xip_b2.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xip_b1.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xip_b0.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xd4.nsg13_lv_nmos[ids]
let branch = branch + @n.xdut.xf0dac.xd3.nsg13_lv_nmos[ids]
let branch = branch + @n.xdut.xf0dac.xd2.nsg13_lv_nmos[ids]
let branch = branch + @n.xdut.xf0dac.xd1.nsg13_lv_nmos[ids]
let branch = branch + @n.xdut.xf0dac.xd0.nsg13_lv_nmos[ids]
let branch = branch + @n.xdut.xf0dac.xms_0.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xms_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xms_2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xms_3.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xm_2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xm_3.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xm_4.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xmq_0.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xmq_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xmq_2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xmq_3.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xf0dac.xm_6.nsg13_lv_pmos[ids]
meas tran f0dac_avg avg branch from=5m to=6m
let f0dac_na = f0dac_avg * 1e9
echo "f0dac_na = $&f0dac_na"
let branch = 0 * time
let branch = branch + @n.xdut.xqdac.xip_t1.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xqdac.xip_t2.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xqdac.xip_t3.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xqdac.xd1.nsg13_lv_nmos[ids]
let branch = branch + @n.xdut.xqdac.xd2.nsg13_lv_nmos[ids]
let branch = branch + @n.xdut.xqdac.xd3.nsg13_lv_nmos[ids]
let branch = branch + @n.xdut.xqdac.xms_0.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xqdac.xms_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xqdac.xms_2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xqdac.xms_3.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xqdac.xm_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xqdac.xm_5.nsg13_lv_pmos[ids]
meas tran qdac_avg avg branch from=5m to=6m
let qdac_na = qdac_avg * 1e9
echo "qdac_na = $&qdac_na"
let branch = 0 * time
let branch = branch + @n.xdut.xvddda1.xota.xsource_diode_p_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda1.xota.xsource_diode_p_2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda1.xota.xsource_diode_n_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda1.xota.xsource_diode_n_2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda1.xota.xsource_z.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda1.xota.xcopy_source.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda1.xota.xsource_fold_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda1.xota.xsource_fold_2.nsg13_lv_pmos[ids]
meas tran ota1_avg avg branch from=5m to=6m
let ota1_na = ota1_avg * 1e9
echo "ota1_na = $&ota1_na"
let branch = 0 * time
let branch = branch + @n.xdut.xvddda1.xdda.xfold_diode.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda1.xdda.xfold_source_d.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda1.xdda.xfold_source_o.nsg13_lv_pmos[ids]
meas tran dda1_avg avg branch from=5m to=6m
let dda1_na = dda1_avg * 1e9
echo "dda1_na = $&dda1_na"
let branch = 0 * time
let branch = branch + @n.xdut.xvddda4.xota.xsource_diode_p_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda4.xota.xsource_diode_p_2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda4.xota.xsource_diode_n_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda4.xota.xsource_diode_n_2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda4.xota.xsource_z.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda4.xota.xcopy_source.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda4.xota.xsource_fold_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda4.xota.xsource_fold_2.nsg13_lv_pmos[ids]
let branch = branch - @n.xdut.xvddda4.xota.xcopy_source_cascode.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda4.xota.xcopy_sink_cascode.nsg13_lv_nmos[ids]
meas tran ota4_avg avg branch from=5m to=6m
let ota4_na = ota4_avg * 1e9
echo "ota4_na = $&ota4_na"
let branch = 0 * time
let branch = branch + @n.xdut.xvddda4.xdda.xfold_diode.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda4.xdda.xfold_source_d.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xvddda4.xdda.xfold_source_o.nsg13_lv_pmos[ids]
meas tran dda4_avg avg branch from=5m to=6m
let dda4_na = dda4_avg * 1e9
echo "dda4_na = $&dda4_na"
let branch = 0 * time
let branch = branch + @n.xdut.xota5.xsource_diode_p_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota5.xsource_diode_p_2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota5.xsource_diode_n_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota5.xsource_diode_n_2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota5.xsource_z.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota5.xcopy_source.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota5.xsource_fold_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota5.xsource_fold_2.nsg13_lv_pmos[ids]
let branch = branch - @n.xdut.xota5.xcopy_source_cascode.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota5.xcopy_sink_cascode.nsg13_lv_nmos[ids]
meas tran ota5_avg avg branch from=5m to=6m
let ota5_na = ota5_avg * 1e9
echo "ota5_na = $&ota5_na"
let branch = 0 * time
let branch = branch + @n.xdut.xota6.xsource_diode_p_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota6.xsource_diode_p_2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota6.xsource_diode_n_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota6.xsource_diode_n_2.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota6.xsource_z.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota6.xcopy_source.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota6.xsource_fold_1.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota6.xsource_fold_2.nsg13_lv_pmos[ids]
let branch = branch - @n.xdut.xota6.xcopy_source_cascode.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xota6.xcopy_sink_cascode.nsg13_lv_nmos[ids]
meas tran ota6_avg avg branch from=5m to=6m
let ota6_na = ota6_avg * 1e9
echo "ota6_na = $&ota6_na"
let branch = 0 * time
let branch = branch + @n.xdut.xdda5.xfold_diode.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xdda5.xfold_source_d.nsg13_lv_pmos[ids]
let branch = branch + @n.xdut.xdda5.xfold_source_o.nsg13_lv_pmos[ids]
meas tran dda5_avg avg branch from=5m to=6m
let dda5_na = dda5_avg * 1e9
echo "dda5_na = $&dda5_na"
let branch = 0 * time
let branch = branch + @n.xdut.xpark.xip_pd.nsg13_hv_pmos[ids]
let branch = branch + @n.xdut.xpark.xip_ap.nsg13_hv_pmos[ids]
meas tran park_avg avg branch from=5m to=6m
let park_na = park_avg * 1e9
echo "park_na = $&park_na"
let core_and_rest_na = (-idd_avg - (bias_avg + f0dac_avg + qdac_avg + ota1_avg + dda1_avg + ota4_avg + dda4_avg + ota5_avg + ota6_avg + dda5_avg + park_avg)) * 1e9
echo "core_and_rest_na = $&core_and_rest_na"
.endc
