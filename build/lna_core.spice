* lna_core provisional
.subckt lna_core rfin outp outn vg1 vg2 vb3 vb4 csd vdd vss
* CG N
XM1 d1 vg1 rfin vss sg13_lv_nmos w=180u l=0.13u ng=60
XRS1 rfin vss vss rppd w=1u l=3.21u b=0
XRD1 vdd d1 vss rppd w=1u l=3.21u b=0
XC1 d1 outp cap_cmim w=52u l=52u
* CG P
XM2 d2 vg2 s2 vdd sg13_lv_pmos w=180u l=0.13u ng=60
XRS2 vdd s2 vss rppd w=1u l=3.21u b=0
XRD2 d2 vss vss rppd w=1u l=3.21u b=0
XC2 d2 outp cap_cmim w=52u l=52u
XC0 rfin s2 cap_cmim w=103u l=103u
* CS
XC3 rfin g3 cap_cmim w=37u l=37u
XR3 vb3 g3 vss rhigh w=0.5u l=10u b=0
XM3 csd g3 vss vss sg13_lv_nmos w=18u l=0.13u ng=6
XC4 rfin g4 cap_cmim w=52u l=52u
XR4 vb4 g4 vss rhigh w=0.5u l=100u b=0
XM4 csd g4 vdd vdd sg13_lv_pmos w=51u l=0.13u ng=17
XC5 csd outn cap_cmim w=52u l=52u
* gate decoupling
XCG1 vg1 vss cap_cmim w=58u l=58u
XCG2 vdd vg2 cap_cmim w=58u l=58u
* wire and plate estimates
XCP0 s2 vss cparasitic c=110f
XCP1 rfin vss cparasitic c=15f
XCP3 g3 vss cparasitic c=20f
XCP4 g4 vss cparasitic c=30f
XCPD1 d1 vss cparasitic c=30f
XCPD2 d2 vss cparasitic c=30f
XCPC csd vss cparasitic c=30f
XCPO outp vss cparasitic c=30f
XCPN outn vss cparasitic c=30f
.ends
