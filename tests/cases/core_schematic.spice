* ----------------------------------------------------------------------
* core_schematic.spice  Core and replica as xschem netlists them
* ----------------------------------------------------------------------

.subckt lna_core rfin outp outn vg1 vg2 vb3 vb4 csd s1r s2r vdd vss
*.PININFO rfin:I outp:O outn:O vg1:I vg2:I vb3:I vb4:I csd:O s1r:B s2r:B vdd:B vss:B
XM1 d1 vg1 rfin vss sg13_lv_nmos w=180u l=0.13u ng=60 m=1
XRS1 rfin vss vss rppd w=1u l=3.21u m=1 b=0
XM2 d2 vg2 s2 vdd sg13_lv_pmos w=180u l=0.13u ng=60 m=1
XC3[0] rfin g3 cap_cmim w=18.5u l=18.5u m=1
XR3 vb3 g3 vss rhigh w=0.5u l=10u m=1 b=0
XM3 csd g3 vss vss sg13_lv_nmos w=18u l=0.13u ng=6 m=1
XM4 csd g4 vdd vdd
+ sg13_lv_pmos w=72u l=0.13u ng=24 m=1
.ends

* a replica with the core's net names, which is not part of the core
.subckt replica_bias iref vg1 vg2 vb3 vb4 ibn s1r s2r vdd vss
XMN1 d1 vg1 rfin vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMP1 d2 vg2 s2 vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
.ends
