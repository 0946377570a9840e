.subckt zload z agnd vss
xcz z agnd cap_cmim w=13.2u l=13.2u $ 0.26 pF, the gates of ota4 add about 0.6 pF; on agnd as the integrating capacitors
cwz z vss 30f $ estimated wire load, not shielded
.ends zload
