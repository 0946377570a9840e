* a small leaf for the lvs view writer: one nmos pair, one pmos mirror, one mim
.subckt leaf inp inn out tail vdd vss
xpair_p out inp tail vss sg13_lv_nmos w=5u l=5u ng=1
xpair_n mid inn tail vss sg13_lv_nmos w=5u l=5u ng=1 $ comment after a device
xmirror_d mid mid vdd vdd sg13_lv_pmos w=2u
+ l=10u ng=1
xmirror_o out mid vdd vdd sg13_lv_pmos w=2u l=10u ng=1
xtail tail bias vss vss sg13_hv_nmos w=40u l=10u ng=4
xload out vss cap_cmim w=18.3u l=18.3u
xtie_sub_1 vss vss ptap1 w=10u l=0.78u
xtie_sub_2 vss vss ptap1 w=4u l=0.78u
xtie_well vdd vdd ntap1 w=5u l=1u
.ends leaf
