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
L 4 0 560 2700 560 {}
T {------------------------------------------------------------------------
lna_core.sch  Inductorless balun-LNA core, CG pair and CS stage
------------------------------------------------------------------------} -560 -760 0 0 0.4 0.4 {}
T {Pins} -560 -534 0 0 0.3 0.3 {}
T {CG N} 0 -534 0 0 0.3 0.3 {}
T {gain and NF
headroom at 1.14 V, -40 C} 220 -370 0 0 0.2 0.2 {}
T {0.46 mA, short L for low rfin cap
gm + gmb with RS1 || RS2
sets the 50 ohm match} 220 -265 0 0 0.2 0.2 {}
T {0.4 V drop, large RS for NF
headroom caps it} 220 -150 0 0 0.2 0.2 {}
T {4 pF, 0.4 GHz band edge
into 25 ohm} 620 -380 0 0 0.2 0.2 {}
T {CG P} 1000 -534 0 0 0.3 0.3 {}
T {0.4 V drop, large RS for NF
headroom caps it} 1220 -370 0 0 0.2 0.2 {}
T {0.44 mA, short L for low rfin cap
gm + gmb with RS1 || RS2
sets the 50 ohm match} 1220 -265 0 0 0.2 0.2 {}
T {gain and NF
headroom at 1.14 V, -40 C} 1220 -150 0 0 0.2 0.2 {}
T {4 pF, 0.4 GHz band edge
into 25 ohm} 1620 -380 0 0 0.2 0.2 {}
T {16 pF, bottom plate on s2, M2 branch loss < 0.5 dB at 0.4 GHz
52 um plates stay inside the model's 75 um range} 1620 -210 0 0 0.2 0.2 {}
T {CS} 0 -34 0 0 0.3 0.3 {}
T {4 pF, > 30x CS gate cap} 120 80 0 0 0.2 0.2 {}
T {2 pF, > 30x CS gate cap} 120 280 0 0 0.2 0.2 {}
T {servo dominant pole
with C4} 560 140 0 0 0.2 0.2 {}
T {gate bias feed
from vb3} 560 340 0 0 0.2 0.2 {}
T {1.16 mA, W ratio to M3 sets
the lowest f1 + f2 product} 1060 150 0 0 0.2 0.2 {}
T {1.16 mA, gm3 + gm4
balances CG output} 1060 320 0 0 0.2 0.2 {}
T {4 pF, 0.4 GHz band edge
into 25 ohm} 1260 190 0 0 0.2 0.2 {}
T {Gate decoupling} 1600 -34 0 0 0.3 0.3 {}
T {5 pF, AC ground on M1 gate} 1720 120 0 0 0.2 0.2 {}
T {5 pF, AC ground on M2 gate} 1720 320 0 0 0.2 0.2 {}
T {Source tracking} 2100 -34 0 0 0.3 0.3 {}
T {replica source follows rfin by 0.8
VGS1 holds under a blocker} 2300 150 0 0 0.2 0.2 {}
T {replica source follows s2 by 0.8
VSG2 holds under a blocker} 2300 350 0 0 0.2 0.2 {}
T {Wire and plate estimates} 0 526 0 0 0.3 0.3 {}
T {C0 bottom plate} 75 740 0 0 0.2 0.2 {}
T {wire load} 295 740 0 0 0.2 0.2 {}
T {wire load} 515 740 0 0 0.2 0.2 {}
T {wire load} 735 740 0 0 0.2 0.2 {}
T {wire load} 955 740 0 0 0.2 0.2 {}
T {wire load} 1175 740 0 0 0.2 0.2 {}
T {wire load} 1395 740 0 0 0.2 0.2 {}
T {wire load} 1615 740 0 0 0.2 0.2 {}
T {wire load} 1835 740 0 0 0.2 0.2 {}
T {wire to replica} 2055 740 0 0 0.2 0.2 {}
T {wire to replica} 2275 740 0 0 0.2 0.2 {}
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
N 1660 -180 1660 -160 {}
N 1660 -100 1660 -80 {}
N 1760 -180 1760 -160 {}
N 1760 -100 1760 -80 {}
N 1860 -180 1860 -160 {}
N 1860 -100 1860 -80 {}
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
N 1060 250 1200 250 {}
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
N 60 630 60 650 {}
N 60 710 60 730 {}
N 280 630 280 650 {}
N 280 710 280 730 {}
N 500 630 500 650 {}
N 500 710 500 730 {}
N 720 630 720 650 {}
N 720 710 720 730 {}
N 940 630 940 650 {}
N 940 710 940 730 {}
N 1160 630 1160 650 {}
N 1160 710 1160 730 {}
N 1380 630 1380 650 {}
N 1380 710 1380 730 {}
N 1600 630 1600 650 {}
N 1600 710 1600 730 {}
N 1820 630 1820 650 {}
N 1820 710 1820 730 {}
N 2040 630 2040 650 {}
N 2040 710 2040 730 {}
N 2260 630 2260 650 {}
N 2260 710 2260 730 {}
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
l=3.21u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=900
}
C {sg13g2_pr/rppd.sym} 80 -350 0 0 {name=RD1
w=1u
l=3.21u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=900
}
C {sg13g2_pr/cap_cmim.sym} 560 -300 0 1 {name=C1
model=cap_cmim
w=52u
l=52u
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
l=3.21u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=900
}
C {sg13g2_pr/rppd.sym} 1080 -130 0 0 {name=RD2
w=1u
l=3.21u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=900
}
C {sg13g2_pr/cap_cmim.sym} 1560 -300 0 1 {name=C2
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1560 -130 0 1 {name=C0A
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1660 -130 0 1 {name=C0B
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1760 -130 0 1 {name=C0C
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1860 -130 0 1 {name=C0D
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 60 360 0 1 {name=C3
model=cap_cmim
w=37u
l=37u
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 420 360 0 0 {name=R3
w=0.5u
l=10u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=29.9k
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=M3
l=0.13u
w=18u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 60 160 0 1 {name=C4
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 420 160 0 0 {name=R4
w=0.5u
l=100u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=296k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 180 0 0 {name=M4
l=0.13u
w=72u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1200 280 0 1 {name=C5
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1660 200 0 1 {name=CG1
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1660 400 0 1 {name=CG2
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 60 680 0 0 {name=CP0 model=cparasitic C=110f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 280 680 0 0 {name=CP1 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 680 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 720 680 0 0 {name=CP4 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 940 680 0 0 {name=CPD1 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1160 680 0 0 {name=CPD2 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1380 680 0 0 {name=CPC model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1600 680 0 0 {name=CPO model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1820 680 0 0 {name=CPN model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2160 200 0 0 {name=RT1
w=1u
l=26u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=6.79k
}
C {sg13g2_pr/rppd.sym} 2160 400 0 0 {name=RT2
w=1u
l=26u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=6.79k
}
C {sg13g2_pr/cap_cpara.sym} 2040 680 0 0 {name=CPT1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2260 680 0 0 {name=CPT2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 80 -295 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 -185 0 0 {name=l2 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 80 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -80 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -240 0 0 {name=l5 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 160 -240 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -350 0 1 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 560 -250 0 1 {name=l8 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1080 -295 0 0 {name=l9 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1080 -185 0 0 {name=l10 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1080 -400 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -80 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -240 0 0 {name=l13 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 1160 -240 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -350 0 1 {name=l15 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1560 -250 0 1 {name=l16 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1560 -180 0 1 {name=l17 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1560 -80 0 1 {name=l18 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1660 -180 0 1 {name=l19 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1660 -80 0 1 {name=l20 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1760 -180 0 1 {name=l21 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1760 -80 0 1 {name=l22 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1860 -180 0 1 {name=l23 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 1860 -80 0 1 {name=l24 sig_type=std_logic lab=s2}
C {lab_pin.sym} 60 110 0 1 {name=l25 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 60 210 0 1 {name=l26 sig_type=std_logic lab=g4}
C {lab_pin.sym} 60 310 0 1 {name=l27 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 60 410 0 1 {name=l28 sig_type=std_logic lab=g3}
C {lab_pin.sym} 420 110 0 1 {name=l29 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 420 210 0 1 {name=l30 sig_type=std_logic lab=g4}
C {lab_pin.sym} 420 310 0 1 {name=l31 sig_type=std_logic lab=vb3}
C {lab_pin.sym} 420 410 0 1 {name=l32 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1060 250 0 1 {name=l33 sig_type=std_logic lab=csd}
C {lab_pin.sym} 920 130 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 370 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 180 0 0 {name=l36 sig_type=std_logic lab=g4}
C {lab_pin.sym} 840 320 0 0 {name=l37 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1000 180 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 320 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 330 0 1 {name=l40 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 150 0 1 {name=l41 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 1660 250 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 350 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 450 0 1 {name=l44 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 2160 150 0 1 {name=l45 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 2160 250 0 1 {name=l46 sig_type=std_logic lab=s1r}
C {lab_pin.sym} 2160 350 0 1 {name=l47 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2160 450 0 1 {name=l48 sig_type=std_logic lab=s2r}
C {lab_pin.sym} 60 630 0 1 {name=l49 sig_type=std_logic lab=s2}
C {lab_pin.sym} 60 730 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 630 0 1 {name=l51 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 280 730 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 630 0 1 {name=l53 sig_type=std_logic lab=g3}
C {lab_pin.sym} 500 730 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 630 0 1 {name=l55 sig_type=std_logic lab=g4}
C {lab_pin.sym} 720 730 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 630 0 1 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 940 730 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 630 0 1 {name=l59 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1160 730 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 630 0 1 {name=l61 sig_type=std_logic lab=csd}
C {lab_pin.sym} 1380 730 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 630 0 1 {name=l63 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 730 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 630 0 1 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 730 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 630 0 1 {name=l67 sig_type=std_logic lab=s1r}
C {lab_pin.sym} 2040 730 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 630 0 1 {name=l69 sig_type=std_logic lab=s2r}
C {lab_pin.sym} 2260 730 0 1 {name=l70 sig_type=std_logic lab=vss}
