* A transistor whose width is not a number
.subckt garbled a vss
XN1 a a vss vss sg13_lv_nmos w=6x l=1u ng=2 m=1
.ends
