.subckt bias iref vbn vcn vcp ib1 ib2 ib3 ib4 ib5 pd ap_on vdd vss

* complements, thick oxide so that the static leakage is in fA
xip_pd pd_n pd vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xin_pd pd_n pd vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xip_ap ap_on_n ap_on vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xin_ap ap_on_n ap_on vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* reference diode; it stays on the pin in power-down, so the reference keeps its level there
xmref iref iref vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* gate line of the copies: passed from the diode while running, held at vdd in power-down.
* the pass switch carries only the copies' gate current (60 pa). its body sits on the gate line,
* since with the body on vdd a w = l switch gives 0.25 na at vsd 0.3 v (ss, 0 c) against 34 na.
* in power-down the line is at vdd and the pin below it, so no junction opens.
xpass gate pd iref gate sg13_hv_pmos w=10u l=1u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ w = 10 um: at w = l (11 mohm at ss, 0 c) the dc solver lost the bias in 5 of 20 seeds at slow
xhold gate pd_n vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ w = l, the leakage of the complements

* unit copies; long l keeps leakage below 10 pa at 70 c
xmib1 ib1 gate vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmib2 ib2 gate vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmib3 ib3 gate vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmib4 ib4 gate vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmcn vcn gate vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmbn vbn gate vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* all-pass buffer bias: its copy takes the gate line only with ap_on high. the switch sits in the
* gate, since a w = l switch in series with the copy passes at most 34 na at vsd 0.3 v (ss, 0 c)
xpass5 gate5 ap_on_n gate gate5 sg13_hv_pmos w=10u l=1u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ as xpass
xhold5 gate5 ap_on vdd vdd sg13_hv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ as xhold
xmib5 ib5 gate5 vdd vdd sg13_lv_pmos w=2u l=20u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xkeep5 ib5 gate vdd vdd sg13_lv_pmos w=0.4u l=80u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u $ 2.5 na keeps the off buffer biased at a twentieth: with no current its floating nodes made gmin stepping fail at slow

* power-down: the dac unit diode and every dda bias to vss, so nothing decays through leakage
xoff_vbn vbn pd vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ w = l for the leakage of the complements; it only holds a node at vss
xoff_ib1 ib1 pd vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xoff_ib2 ib2 pd vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xoff_ib3 ib3 pd vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xoff_ib4 ib4 pd vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xoff_ib5 ib5 pd vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* vcn leg: 4 mohm in rhigh puts vcn 0.2 v above the cascode reference at 50 na
xrxn vcn gn vss rhigh w=0.5u l=1235u b=0
xmn gn gn vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ the cascode reference size of every block

* dac unit diode, ten hv units of 5 na
xub0 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xub1 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xub2 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xub3 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xub4 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xub5 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xub6 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xub7 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xub8 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xub9 vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* vcp leg, sunk by ten dac units; rx as in the vcn leg, so both levels track
xmp gp gp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xrxp gp vcp vss rhigh w=0.5u l=1235u b=0
xup0 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xup1 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xup2 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xup3 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xup4 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xup5 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xup6 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xup7 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xup8 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xup9 vcp vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

.ends bias
