* Devices of known area for the area estimate
.subckt known a b vdd vss
XN1 a b vss vss sg13_lv_nmos w=6u l=1u ng=2 m=1
XP1 a b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2
XC1 a vss cap_cmim w=10u l=5u m=1
XR1 a b vss rhigh w=0.5u l=20u m=1 b=0
XR2 a vss vss rppd
+ w=1u l=3u m=1 b=0
.ends
