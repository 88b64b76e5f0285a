* servo_ota provisional
.subckt servo_ota csd vb4r ibn vb4 vdd vss
* tail mirror
XMT0 ibn ibn vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMT1 tail ibn vdd vdd sg13_lv_pmos w=16u l=1u ng=4
* sense and reference dividers
XRA csd csf vss rhigh w=0.5u l=60u b=0
XRB csf vss vss rhigh w=0.5u l=60u b=0
XCF csf vss cap_cmim w=9u l=9u
XRC1 vdd rc1 vss rhigh w=0.5u l=60u b=0
XRC2 rc1 rc2 vss rhigh w=0.5u l=60u b=0
XRC3 rc2 ref vss rhigh w=0.5u l=60u b=0
XRE ref vss vss rhigh w=0.5u l=60u b=0
XCR ref vss cap_cmim w=20u l=20u
* input pair and load
XMA da csf tail vdd sg13_lv_pmos w=24u l=1u ng=6
XMB vb4 ref tail vdd sg13_lv_pmos w=24u l=1u ng=6
XMC da da vss vss sg13_lv_nmos w=4u l=4u ng=1
XMD vb4 da vss vss sg13_lv_nmos w=4u l=4u ng=1
XRO vb4 vb4r vss rhigh w=0.5u l=8.4u b=0
.ends
