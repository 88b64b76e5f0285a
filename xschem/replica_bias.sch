v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -500 -320 -500 {}
L 4 0 -500 2400 -500 {}
L 4 0 60 1900 60 {}
T {------------------------------------------------------------------------
replica_bias.sch  Replica bias for the LNA core gates
------------------------------------------------------------------------} -560 -760 0 0 0.4 0.4 {}
T {Pins} -560 -534 0 0 0.3 0.3 {}
T {Bias mirrors} 0 -534 0 0 0.3 0.3 {}
T {PMOS mirror diode} 220 -350 0 0 0.2 0.2 {}
T {7.5 uA into M1R, own mirror
wide for a 0.1 V drop at ss_cold} 620 -350 0 0 0.2 0.2 {}
T {24x, 0.49 mA into M3R
CS current for balance with the csd divider} 1020 -350 0 0 0.2 0.2 {}
T {iref diode, 1 um fingers
NMOS ratios by finger count} 220 -140 0 0 0.2 0.2 {}
T {1x, feeds the
PMOS mirror} 620 -140 0 0 0.2 0.2 {}
T {3/8, 7.5 uA sink
for M2R} 1020 -140 0 0 0.2 0.2 {}
T {68/8, 0.17 mA into M4R
with the RO current} 1420 -140 0 0 0.2 0.2 {}
T {0.5x, 10 uA
OTA tail reference} 1820 -140 0 0 0.2 0.2 {}
T {Replicas} 0 26 0 0 0.3 0.3 {}
T {1/60 of M1, current a little
above its share centres the
blocker imbalance} 220 240 0 0 0.2 0.2 {}
T {60x RS1, sets
the 0.4 V drop} 220 340 0 0 0.2 0.2 {}
T {1/60 of M2, current a little
above its share centres the
blocker imbalance} 620 240 0 0 0.2 0.2 {}
T {60x RS2, sets
the 0.4 V drop} 620 150 0 0 0.2 0.2 {}
T {1/3 of M3, sets vb3} 1020 240 0 0 0.2 0.2 {}
T {1/8.6 of M4, seeds vb4
servo trims the rest} 1420 240 0 0 0.2 0.2 {}
T {0.6 pF, RF filter on
the rfin tracking tap} 220 460 0 0 0.2 0.2 {}
T {0.6 pF, RF filter on
the s2 tracking tap} 620 460 0 0 0.2 0.2 {}
N 80 -380 80 -360 {}
N 80 -330 160 -330 {}
N 80 -300 80 -280 {}
N 20 -280 80 -280 {}
N 20 -330 20 -280 {}
N 20 -330 40 -330 {}
N 480 -380 480 -360 {}
N 480 -330 560 -330 {}
N 400 -330 440 -330 {}
N 480 -300 480 -280 {}
N 880 -380 880 -360 {}
N 880 -330 960 -330 {}
N 800 -330 840 -330 {}
N 880 -300 880 -280 {}
N 80 -90 80 -70 {}
N 80 -120 160 -120 {}
N 80 -170 80 -150 {}
N 20 -170 80 -170 {}
N 20 -170 20 -120 {}
N 20 -120 40 -120 {}
N 480 -90 480 -70 {}
N 480 -120 560 -120 {}
N 400 -120 440 -120 {}
N 480 -170 480 -150 {}
N 880 -90 880 -70 {}
N 880 -120 960 -120 {}
N 800 -120 840 -120 {}
N 880 -170 880 -150 {}
N 1280 -90 1280 -70 {}
N 1280 -120 1360 -120 {}
N 1200 -120 1240 -120 {}
N 1280 -170 1280 -150 {}
N 1680 -90 1680 -70 {}
N 1680 -120 1760 -120 {}
N 1600 -120 1640 -120 {}
N 1680 -170 1680 -150 {}
N 80 210 80 230 {}
N 20 210 80 210 {}
N 20 210 20 260 {}
N 20 260 40 260 {}
N 80 290 80 305 {}
N 80 305 80 320 {}
N 80 380 80 400 {}
N 80 260 160 260 {}
N 480 290 480 310 {}
N 420 310 480 310 {}
N 420 260 420 310 {}
N 420 260 440 260 {}
N 480 200 480 215 {}
N 480 215 480 230 {}
N 480 120 480 140 {}
N 480 260 560 260 {}
N 880 210 880 230 {}
N 820 210 880 210 {}
N 820 210 820 260 {}
N 820 260 840 260 {}
N 880 290 880 310 {}
N 880 260 960 260 {}
N 1280 290 1280 310 {}
N 1220 310 1280 310 {}
N 1220 260 1220 310 {}
N 1220 260 1240 260 {}
N 1280 210 1280 230 {}
N 1280 260 1360 260 {}
N 80 470 80 490 {}
N 80 550 80 570 {}
N 480 470 480 490 {}
N 480 550 480 570 {}
C {ipin.sym} -480 -440 0 0 {name=p1 lab=iref sim_pinnumber=1}
C {opin.sym} -480 -400 0 0 {name=p2 lab=vg1 sim_pinnumber=2}
C {opin.sym} -480 -360 0 0 {name=p3 lab=vg2 sim_pinnumber=3}
C {opin.sym} -480 -320 0 0 {name=p4 lab=vb3 sim_pinnumber=4}
C {iopin.sym} -480 -280 0 0 {name=p5 lab=vb4r sim_pinnumber=5}
C {opin.sym} -480 -240 0 0 {name=p6 lab=ibn sim_pinnumber=6}
C {iopin.sym} -480 -200 0 0 {name=p7 lab=s1r sim_pinnumber=7}
C {iopin.sym} -480 -160 0 0 {name=p8 lab=s2r sim_pinnumber=8}
C {iopin.sym} -480 -120 0 0 {name=p9 lab=vdd sim_pinnumber=9}
C {iopin.sym} -480 -80 0 0 {name=p10 lab=vss sim_pinnumber=10}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -120 0 0 {name=MN0
l=1u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -120 0 0 {name=MN1
l=1u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -120 0 0 {name=MN2
l=1u
w=68u
ng=68
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -120 0 0 {name=MN3
l=1u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -330 0 0 {name=MP0
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -330 0 0 {name=MP1
l=1u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -330 0 0 {name=MP2
l=1u
w=388u
ng=97
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -120 0 0 {name=MN4
l=1u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 260 0 0 {name=M1R
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 80 350 0 0 {name=RS1R
w=1u
l=186.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=48.6k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 260 0 0 {name=M2R
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 480 170 0 0 {name=RS2R
w=1u
l=186.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=48.6k
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 260 0 0 {name=M3R
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=M4R
l=0.13u
w=8.4u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 80 520 0 1 {name=CT1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 480 520 0 1 {name=CT2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 -380 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -280 0 1 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 480 -380 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -330 0 0 {name=l6 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 480 -280 0 1 {name=l7 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 880 -380 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -330 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 -280 0 1 {name=l11 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 80 -70 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -120 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -170 0 1 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 480 -70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -120 0 0 {name=l17 sig_type=std_logic lab=iref}
C {lab_pin.sym} 480 -170 0 1 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 -70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -120 0 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 -170 0 1 {name=l22 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1280 -70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -120 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -120 0 0 {name=l25 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1280 -170 0 1 {name=l26 sig_type=std_logic lab=vb4r}
C {lab_pin.sym} 1680 -70 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -120 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -120 0 0 {name=l29 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1680 -170 0 1 {name=l30 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 80 210 0 1 {name=l31 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 80 305 0 0 {name=l32 sig_type=std_logic lab=s1r}
C {lab_pin.sym} 80 400 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 260 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 310 0 1 {name=l35 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 480 215 0 0 {name=l36 sig_type=std_logic lab=s2r}
C {lab_pin.sym} 480 120 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 260 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 210 0 1 {name=l39 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 880 310 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 260 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 310 0 1 {name=l42 sig_type=std_logic lab=vb4r}
C {lab_pin.sym} 1280 210 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 470 0 1 {name=l45 sig_type=std_logic lab=s1r}
C {lab_pin.sym} 80 570 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 470 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 570 0 1 {name=l48 sig_type=std_logic lab=s2r}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -120 0 0 {name=MN3B
l=1u
w=3u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2080 -150 0 1 {name=l3bd sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2040 -120 0 0 {name=l3bg sig_type=std_logic lab=iref}
C {lab_pin.sym} 2080 -90 0 1 {name=l3bs sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -120 0 1 {name=l3bb sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -330 0 0 {name=MP0B
l=1u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2080 -300 0 1 {name=l0bd sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2040 -330 0 0 {name=l0bg sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2080 -360 0 1 {name=l0bs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -330 0 1 {name=l0bb sig_type=std_logic lab=vdd}
T {M1R feed mirror
keeps MP1 saturated
under the blocker} 2220 -200 0 0 0.2 0.2 {}
