.subckt park lp bp hp notch ap x y agnd pd ap_on vdd vss

* complements, thick oxide so that the static leakage is in fA
xip_pd pd_n pd vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xin_pd pd_n pd vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xip_ap ap_off ap_on vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xin_ap ap_off ap_on vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* outputs to agnd in power-down, so that a shared converter reads mid-scale
* l = 1 um: a buffer's output sits within 150 mv of agnd, where short lv devices would leak pa at fast
xnlp lp pd agnd vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xplp lp pd_n agnd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnbp bp pd agnd vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpbp bp pd_n agnd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnhp hp pd agnd vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xphp hp pd_n agnd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnnotch notch pd agnd vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpnotch notch pd_n agnd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* all-pass output to agnd whenever its buffer is off; the logic holds ap_on low in power-down
xnap ap ap_off agnd vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpap ap ap_on agnd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* integrator states to agnd, so that a wake-up starts where a power-up starts; at rest x and y
* sit at agnd, so the open switches see no drain-source voltage and leak nothing into c1 and c2
xnx x pd agnd vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpx x pd_n agnd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xny y pd agnd vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpy y pd_n agnd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends park
