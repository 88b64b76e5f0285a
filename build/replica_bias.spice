* replica_bias provisional
.subckt replica_bias iref vg1 vg2 vb3 vb4r ibn vdd vss
XMN0 iref iref vss vss sg13_lv_nmos w=8u l=1u ng=2
XMN1 vg2 iref vss vss sg13_lv_nmos w=16u l=1u ng=4
XMN2 vb4r iref vss vss sg13_lv_nmos w=48u l=1u ng=12
XMN3 pb iref vss vss sg13_lv_nmos w=8u l=1u ng=2
XMP0 pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMP1 vg1 pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMP2 vb3 pb vdd vdd sg13_lv_pmos w=320u l=1u ng=80
XMN4 ibn iref vss vss sg13_lv_nmos w=4u l=1u ng=1
* replicas
XM1R vg1 vg1 s1r vss sg13_lv_nmos w=18u l=0.13u ng=6
XRS1R s1r vss vss rppd w=1u l=34.6u b=0
XM2R vg2 vg2 s2r vdd sg13_lv_pmos w=18u l=0.13u ng=6
XRS2R vdd s2r vss rppd w=1u l=34.6u b=0
XM3R vb3 vb3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XM4R vb4r vb4r vdd vdd sg13_lv_pmos w=5.1u l=0.13u ng=17
.ends
