v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 120 -740 420 -740 {}
L 4 480 -880 1300 -880 {}
L 4 1380 -880 2300 -880 {}
L 4 2500 -880 3500 -880 {}
L 4 120 -280 2720 -280 {}
T {========================================================
lna_core.sch
Balun LNA core with CG pair and CS stage
========================================================} 40 -1260 0 0 0.4 0.4 {}
T {Gate decoupling} 120 -760 0 0 0.3 0.3 {}
T {about 5 pF each
CG gate decoupling} 140 -520 0 0 0.2 0.2 {}
T {CG NMOS branch} 480 -900 0 0 0.3 0.3 {}
T {about 750 ohm
0.34 V drop at 0.45 mA
headroom at 1.14 V} 760 -790 0 0 0.2 0.2 {}
T {gm + gmb 8 to 9 mS at 0.45 mA
50 ohm input with RS1||RS2
shortest L for low rfin cap} 760 -625 0 0 0.2 0.2 {}
T {about 750 ohm
0.34 V drop at 0.45 mA
headroom at 1.14 V} 760 -510 0 0 0.2 0.2 {}
T {about 4 pF
0.4 GHz band edge into 25 ohm} 1055 -585 0 0 0.2 0.2 {}
T {CG PMOS branch} 1380 -900 0 0 0.3 0.3 {}
T {about 750 ohm
0.34 V drop at 0.45 mA
headroom at 1.14 V} 1780 -790 0 0 0.2 0.2 {}
T {gm + gmb 8 to 9 mS at 0.45 mA
50 ohm input with RS1||RS2
shortest L for low rfin cap} 1780 -625 0 0 0.2 0.2 {}
T {about 750 ohm
0.34 V drop at 0.45 mA
headroom at 1.14 V} 1780 -510 0 0 0.2 0.2 {}
T {about 4 pF
0.4 GHz band edge into 25 ohm} 2075 -445 0 0 0.2 0.2 {}
T {about 16 pF, bottom plate on s2
M2 branch loss < 0.5 dB at 0.4 GHz} 1290 -665 0 0 0.2 0.2 {}
T {CS stage} 2500 -900 0 0 0.3 0.3 {}
T {gm3 + gm4 about 16 mS at 1.2 mA
balances the CG output current} 3160 -725 0 0 0.2 0.2 {}
T {W ratio to M4 cancels the
N and P second-order terms} 3160 -545 0 0 0.2 0.2 {}
T {4 pF, over 30x
CS gate cap} 2500 -745 0 0 0.2 0.2 {}
T {2 pF, over 30x
CS gate cap} 2500 -565 0 0 0.2 0.2 {}
T {about 300 kohm
servo dominant pole with C4} 2855 -860 0 0 0.2 0.2 {}
T {gate bias feed} 2855 -425 0 0 0.2 0.2 {}
T {about 4 pF
0.4 GHz band edge into 25 ohm} 3415 -515 0 0 0.2 0.2 {}
T {Wire and plate estimates} 120 -300 0 0 0.3 0.3 {}
T {C0 bottom plate} 215 -120 0 0 0.2 0.2 {}
T {wire load} 515 -120 0 0 0.2 0.2 {}
T {wire load} 815 -120 0 0 0.2 0.2 {}
T {wire load} 1115 -120 0 0 0.2 0.2 {}
T {wire load} 1415 -120 0 0 0.2 0.2 {}
T {wire load} 1715 -120 0 0 0.2 0.2 {}
T {wire load} 2015 -120 0 0 0.2 0.2 {}
T {wire load} 2315 -120 0 0 0.2 0.2 {}
T {wire load} 2615 -120 0 0 0.2 0.2 {}
N 180 -650 180 -670 {}
N 180 -590 180 -570 {}
N 360 -650 360 -670 {}
N 360 -590 360 -570 {}
N 620 -790 620 -810 {}
N 620 -730 620 -680 {}
N 620 -680 620 -630 {}
N 620 -680 740 -680 {}
N 740 -680 1040 -680 {}
N 1040 -620 1040 -600 {}
N 580 -600 560 -600 {}
N 620 -600 630 -600 {}
N 630 -600 630 -530 {}
N 620 -570 620 -540 {}
N 620 -540 620 -510 {}
N 620 -540 560 -540 {}
N 620 -450 620 -430 {}
N 1640 -790 1640 -810 {}
N 1640 -730 1640 -680 {}
N 1640 -680 1640 -630 {}
N 1440 -680 1560 -680 {}
N 1560 -680 1640 -680 {}
N 1440 -740 1440 -760 {}
N 1600 -600 1580 -600 {}
N 1640 -600 1650 -600 {}
N 1650 -600 1650 -650 {}
N 1640 -570 1640 -540 {}
N 1640 -540 1640 -510 {}
N 1640 -540 1760 -540 {}
N 1760 -540 2060 -540 {}
N 2060 -480 2060 -460 {}
N 1640 -450 1640 -430 {}
N 2700 -760 2700 -780 {}
N 2700 -700 2840 -700 {}
N 2840 -700 2940 -700 {}
N 2940 -700 3000 -700 {}
N 2840 -790 2840 -810 {}
N 2840 -730 2840 -700 {}
N 3040 -730 3040 -750 {}
N 3040 -700 3050 -700 {}
N 3050 -700 3050 -730 {}
N 3050 -730 3040 -730 {}
N 3040 -670 3040 -610 {}
N 3040 -610 3040 -550 {}
N 3040 -610 3160 -610 {}
N 3160 -610 3400 -610 {}
N 3400 -550 3400 -530 {}
N 2700 -580 2700 -600 {}
N 2700 -520 2840 -520 {}
N 2840 -520 2940 -520 {}
N 2940 -520 3000 -520 {}
N 2840 -490 2840 -520 {}
N 2840 -430 2840 -410 {}
N 3040 -490 3040 -470 {}
N 3040 -520 3050 -520 {}
N 3050 -520 3050 -490 {}
N 3050 -490 3040 -490 {}
N 200 -210 200 -230 {}
N 200 -150 200 -130 {}
N 500 -210 500 -230 {}
N 500 -150 500 -130 {}
N 800 -210 800 -230 {}
N 800 -150 800 -130 {}
N 1100 -210 1100 -230 {}
N 1100 -150 1100 -130 {}
N 1400 -210 1400 -230 {}
N 1400 -150 1400 -130 {}
N 1700 -210 1700 -230 {}
N 1700 -150 1700 -130 {}
N 2000 -210 2000 -230 {}
N 2000 -150 2000 -130 {}
N 2300 -210 2300 -230 {}
N 2300 -150 2300 -130 {}
N 2600 -210 2600 -230 {}
N 2600 -150 2600 -130 {}
C {devices/ipin.sym} 120 -1040 0 0 {name=p1 lab=rfin}
C {devices/opin.sym} 3560 -1040 0 0 {name=p2 lab=outp}
C {devices/opin.sym} 3560 -1000 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} 120 -1000 0 0 {name=p4 lab=vg1}
C {devices/ipin.sym} 120 -960 0 0 {name=p5 lab=vg2}
C {devices/ipin.sym} 120 -920 0 0 {name=p6 lab=vb3}
C {devices/ipin.sym} 120 -880 0 0 {name=p7 lab=vb4}
C {devices/opin.sym} 3560 -960 0 0 {name=p8 lab=csd}
C {devices/iopin.sym} 3560 -900 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 3560 -860 0 0 {name=p10 lab=vss}
C {devices/lab_pin.sym} 180 -670 0 0 {name=l1 lab=vg1}
C {devices/lab_pin.sym} 180 -570 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 360 -670 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 360 -570 0 0 {name=l4 lab=vg2}
C {devices/lab_pin.sym} 620 -810 0 0 {name=l5 lab=vdd}
C {devices/lab_wire.sym} 740 -680 0 1 {name=l6 lab=d1}
C {devices/lab_pin.sym} 1040 -600 0 1 {name=l7 lab=outp}
C {devices/lab_pin.sym} 560 -600 0 0 {name=l8 lab=vg1}
C {devices/lab_pin.sym} 630 -530 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 560 -540 0 0 {name=l10 lab=rfin}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1640 -810 0 0 {name=l12 lab=vdd}
C {devices/lab_wire.sym} 1560 -680 0 1 {name=l13 lab=s2}
C {devices/lab_pin.sym} 1440 -760 0 0 {name=l14 lab=rfin}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l15 lab=vg2}
C {devices/lab_pin.sym} 1650 -650 0 1 {name=l16 lab=vdd}
C {devices/lab_wire.sym} 1760 -540 0 1 {name=l17 lab=d2}
C {devices/lab_pin.sym} 2060 -460 0 1 {name=l18 lab=outp}
C {devices/lab_pin.sym} 1640 -430 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2700 -780 0 0 {name=l20 lab=rfin}
C {devices/lab_wire.sym} 2940 -700 0 1 {name=l21 lab=g4}
C {devices/lab_pin.sym} 2840 -810 0 0 {name=l22 lab=vb4}
C {devices/lab_pin.sym} 3040 -750 0 0 {name=l23 lab=vdd}
C {devices/lab_wire.sym} 3160 -610 0 1 {name=l24 lab=csd}
C {devices/lab_pin.sym} 3400 -530 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 2700 -600 0 0 {name=l26 lab=rfin}
C {devices/lab_wire.sym} 2940 -520 0 1 {name=l27 lab=g3}
C {devices/lab_pin.sym} 2840 -410 0 0 {name=l28 lab=vb3}
C {devices/lab_pin.sym} 3040 -470 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l30 lab=s2}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l32 lab=rfin}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l34 lab=g3}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l36 lab=g4}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l38 lab=d1}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1700 -230 0 0 {name=l40 lab=d2}
C {devices/lab_pin.sym} 1700 -130 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=l42 lab=csd}
C {devices/lab_pin.sym} 2000 -130 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2300 -230 0 0 {name=l44 lab=outp}
C {devices/lab_pin.sym} 2300 -130 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=l46 lab=outn}
C {devices/lab_pin.sym} 2600 -130 0 0 {name=l47 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 -620 0 0 {name=CG1
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 360 -620 0 0 {name=CG2
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 620 -760 0 0 {name=RD1
w=1u
l=2.63u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=M1
l=0.13u
w=120u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 620 -480 0 0 {name=RS1
w=1u
l=2.63u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1040 -650 0 0 {name=C1
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1640 -760 0 0 {name=RS2
w=1u
l=2.63u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -600 0 0 {name=M2
l=0.13u
w=120u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1640 -480 0 0 {name=RD2
w=1u
l=2.63u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1440 -710 0 0 {name=C0
model=cap_cmim
w=103u
l=103u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2060 -510 0 0 {name=C2
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2700 -730 0 0 {name=C4
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2840 -760 0 0 {name=R4
w=0.5u
l=100u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -700 0 0 {name=M4
l=0.13u
w=51u
ng=17
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -520 0 0 {name=M3
l=0.13u
w=18u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2700 -550 0 0 {name=C3
model=cap_cmim
w=37u
l=37u
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2840 -460 2 0 {name=R3
w=0.5u
l=60u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 3400 -580 0 0 {name=C5
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 200 -180 0 0 {name=CP0
model=cparasitic
C=110f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 500 -180 0 0 {name=CP1
model=cparasitic
C=15f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 800 -180 0 0 {name=CP3
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1100 -180 0 0 {name=CP4
model=cparasitic
C=30f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1400 -180 0 0 {name=CPD1
model=cparasitic
C=30f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1700 -180 0 0 {name=CPD2
model=cparasitic
C=30f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2000 -180 0 0 {name=CPC
model=cparasitic
C=30f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2300 -180 0 0 {name=CPO
model=cparasitic
C=30f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2600 -180 0 0 {name=CPN
model=cparasitic
C=30f
spiceprefix=X
}
