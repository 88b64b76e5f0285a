v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -500 -320 -500 {}
L 4 0 -500 880 -500 {}
L 4 1000 -500 1880 -500 {}
L 4 0 0 1500 0 {}
L 4 1600 0 1980 0 {}
L 4 2100 0 2700 0 {}
T {------------------------------------------------------------------------
lna_core.sch  Inductorless balun-LNA core, CG pair and CS stage
------------------------------------------------------------------------} -560 -760 0 0 0.4 0.4 {}
T {Pins} -560 -534 0 0 0.3 0.3 {}
T {CG N} 0 -534 0 0 0.3 0.3 {}
T {20 % less drain drop for CG drain
headroom under the blocker} 220 -370 0 0 0.2 0.2 {}
T {0.51 mA, short L for low rfin cap
gm + gmb with RS1 || RS2
sets the 50 ohm match} 220 -265 0 0 0.2 0.2 {}
T {10 % less source drop, replica drop lowered
to match, for CG drain and replica feed
headroom under the blocker} 220 -150 0 0 0.2 0.2 {}
T {8 pF in eight 26 um plates, top plate on outp
less CG current lost in the coupling reactance, lower NF} 620 -380 0 0 0.2 0.2 {}
T {CG P} 1000 -534 0 0 0.3 0.3 {}
T {10 % less source drop, replica drop lowered
to match, for CG drain and replica feed
headroom under the blocker} 1220 -370 0 0 0.2 0.2 {}
T {0.45 mA, short L for low rfin cap
gm + gmb with RS1 || RS2
sets the 50 ohm match} 1220 -265 0 0 0.2 0.2 {}
T {20 % less drain drop for CG drain
headroom under the blocker} 1220 -150 0 0 0.2 0.2 {}
T {8 pF in eight 26 um plates, top plate on outp
less CG current lost in the coupling reactance, lower NF} 1620 -380 0 0 0.2 0.2 {}
T {16 pF, bottom plate on s2, M2 branch loss < 0.5 dB at 0.4 GHz
twelve 30 um plates, the generator stops at 30 um} 1620 -210 0 0 0.2 0.2 {}
T {CS} 0 -34 0 0 0.3 0.3 {}
T {4 pF, > 30x CS gate cap
three 30 um plates} 120 80 0 0 0.2 0.2 {}
T {2 pF, > 30x CS gate cap
two 26 um plates} 120 280 0 0 0.2 0.2 {}
T {servo dominant pole with C4
four 25 um segments in series} 560 140 0 0 0.2 0.2 {}
T {10 kohm gate feed from vb3, a short
return keeps g3 from following the
rfin rise at the blocker's onset} 560 340 0 0 0.2 0.2 {}
T {1.6 mA, W ratio to M3 sets
the lowest f1 + f2 product} 1060 150 0 0 0.2 0.2 {}
T {1.6 mA, gm3 + gm4 through
the divider balances CG output} 1060 320 0 0 0.2 0.2 {}
T {4 pF in four 26 um plates, top plate on outn
with Csh a divider on the CS output} 1260 190 0 0 0.2 0.2 {}
T {0.6 pF, one 20 um plate, top plate on csd
the divider lets the CS current rise, which
lowers its noise referred to the input} 1260 390 0 0 0.2 0.2 {}
T {Gate decoupling} 1600 -34 0 0 0.3 0.3 {}
T {5 pF, AC ground on M1 gate, four 29 um
plates, vg1 on the bottom plate by the gate strap} 1720 120 0 0 0.2 0.2 {}
T {5 pF, vg2 to vss, four 29 um plates
M2 gate holds still against supply ripple} 1720 320 0 0 0.2 0.2 {}
T {Source tracking} 2100 -34 0 0 0.3 0.3 {}
T {tracks rfin by 0.8 with half the tap noise,
held there with the replica source
resistors 10 % lower} 2300 150 0 0 0.2 0.2 {}
T {tracks s2 by 0.8 with half the tap noise,
held there with the replica source
resistors 10 % lower} 2300 350 0 0 0.2 0.2 {}
N 80 -320 80 -295 {}
N 80 -295 80 -270 {}
N 80 -210 80 -185 {}
N 80 -185 80 -160 {}
N 80 -400 80 -380 {}
N 80 -100 80 -80 {}
N 0 -240 40 -240 {}
N 80 -240 160 -240 {}
N 560 -350 560 -330 {}
N 560 -270 560 -250 {}
N 1080 -320 1080 -295 {}
N 1080 -295 1080 -270 {}
N 1080 -210 1080 -185 {}
N 1080 -185 1080 -160 {}
N 1080 -400 1080 -380 {}
N 1080 -100 1080 -80 {}
N 1000 -240 1040 -240 {}
N 1080 -240 1160 -240 {}
N 1560 -350 1560 -330 {}
N 1560 -270 1560 -250 {}
N 1560 -180 1560 -160 {}
N 1560 -100 1560 -80 {}
N 60 110 60 130 {}
N 60 190 60 210 {}
N 60 310 60 330 {}
N 60 390 60 410 {}
N 420 110 420 130 {}
N 420 190 420 210 {}
N 420 310 420 330 {}
N 420 390 420 410 {}
N 920 210 920 250 {}
N 920 250 920 290 {}
N 920 250 1060 250 {}
N 1200 230 1200 250 {}
N 1400 230 1400 250 {}
N 1400 310 1400 330 {}
N 920 130 920 150 {}
N 920 350 920 370 {}
N 840 180 880 180 {}
N 840 320 880 320 {}
N 920 180 1000 180 {}
N 920 320 1000 320 {}
N 1200 310 1200 330 {}
N 1660 150 1660 170 {}
N 1660 230 1660 250 {}
N 1660 350 1660 370 {}
N 1660 430 1660 450 {}
N 2160 150 2160 170 {}
N 2160 230 2160 250 {}
N 2160 350 2160 370 {}
N 2160 430 2160 450 {}
C {ipin.sym} -480 -440 0 0 {name=p1 lab=rfin sim_pinnumber=1}
C {opin.sym} -480 -400 0 0 {name=p2 lab=outp sim_pinnumber=2}
C {opin.sym} -480 -360 0 0 {name=p3 lab=outn sim_pinnumber=3}
C {ipin.sym} -480 -320 0 0 {name=p4 lab=vg1 sim_pinnumber=4}
C {ipin.sym} -480 -280 0 0 {name=p5 lab=vg2 sim_pinnumber=5}
C {ipin.sym} -480 -240 0 0 {name=p6 lab=vb3 sim_pinnumber=6}
C {ipin.sym} -480 -200 0 0 {name=p7 lab=vb4 sim_pinnumber=7}
C {opin.sym} -480 -160 0 0 {name=p8 lab=csd sim_pinnumber=8}
C {iopin.sym} -480 -120 0 0 {name=p9 lab=s1r sim_pinnumber=9}
C {iopin.sym} -480 -80 0 0 {name=p10 lab=s2r sim_pinnumber=10}
C {iopin.sym} -480 -40 0 0 {name=p11 lab=vdd sim_pinnumber=11}
C {iopin.sym} -480 0 0 0 {name=p12 lab=vss sim_pinnumber=12}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -240 0 0 {name=M1
l=0.13u
w=180u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 80 -130 0 0 {name=RS1
w=1u
l=2.889u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=817
}
C {sg13g2_pr/rppd.sym} 80 -350 0 0 {name=RD1
w=1u
l=2.568u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=730
}
C {sg13g2_pr/cap_cmim.sym} 560 -300 0 1 {name=C1[7:0]
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -240 0 0 {name=M2
l=0.13u
w=180u
ng=60
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1080 -350 0 0 {name=RS2
w=1u
l=2.889u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=817
}
C {sg13g2_pr/rppd.sym} 1080 -130 0 0 {name=RD2
w=1u
l=2.568u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=730
}
C {sg13g2_pr/cap_cmim.sym} 1560 -300 0 1 {name=C2[7:0]
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1560 -130 0 1 {name=C0[11:0]
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 60 360 0 1 {name=C3[1:0]
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 420 360 0 0 {name=R3
w=0.5u
l=3.3u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=10.1k
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=M3
l=0.13u
w=18u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 60 160 0 1 {name=C4[2:0]
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 420 160 0 0 {name=R4[3:0]
w=0.5u
l=25u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=74k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 180 0 0 {name=M4
l=0.13u
w=72u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1200 280 0 1 {name=C5[3:0]
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1660 200 0 1 {name=CG1[3:0]
model=cap_cmim
w=29u
l=29u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1660 400 0 1 {name=CG2[3:0]
model=cap_cmim
w=29u
l=29u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2160 200 0 0 {name=RT1
w=1u
l=46.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=12.1k
}
C {sg13g2_pr/rppd.sym} 2160 400 0 0 {name=RT2
w=1u
l=46.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=12.1k
}
C {lab_pin.sym} 80 -295 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 -185 0 0 {name=l2 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 80 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -80 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -240 0 0 {name=l5 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 160 -240 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -350 0 1 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 560 -250 0 1 {name=l8 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1080 -295 0 0 {name=l9 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1080 -185 0 0 {name=l10 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1080 -400 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -80 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -240 0 0 {name=l13 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1160 -240 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -350 0 1 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1560 -250 0 1 {name=l16 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1560 -180 0 1 {name=l17 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1560 -80 0 1 {name=l18 sig_type=std_logic lab=s2}
C {lab_pin.sym} 60 110 0 1 {name=l25 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 60 210 0 1 {name=l26 sig_type=std_logic lab=g4}
C {lab_pin.sym} 60 310 0 1 {name=l27 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 60 410 0 1 {name=l28 sig_type=std_logic lab=g3}
C {lab_pin.sym} 420 110 0 1 {name=l29 sig_type=std_logic lab=vb4,r4m[2:0]}
C {lab_pin.sym} 420 210 0 1 {name=l30 sig_type=std_logic lab=r4m[2:0],g4}
C {lab_pin.sym} 420 310 0 1 {name=l31 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 420 410 0 1 {name=l32 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1060 250 0 1 {name=l33 sig_type=std_logic lab=csd}
C {lab_pin.sym} 920 130 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 370 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 180 0 0 {name=l36 sig_type=std_logic lab=g4}
C {lab_pin.sym} 840 320 0 0 {name=l37 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1000 180 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 320 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 330 0 1 {name=l40 sig_type=std_logic lab=csd}
C {lab_pin.sym} 1200 230 0 1 {name=l51 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1400 280 0 1 {name=Csh
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 230 0 1 {name=l52 sig_type=std_logic lab=csd}
C {lab_pin.sym} 1400 330 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 150 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 250 0 1 {name=l42 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 1660 350 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 450 0 1 {name=l44 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 2160 150 0 1 {name=l45 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 2160 250 0 1 {name=l46 sig_type=std_logic lab=s1r}
C {lab_pin.sym} 2160 350 0 1 {name=l47 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2160 450 0 1 {name=l48 sig_type=std_logic lab=s2r}
