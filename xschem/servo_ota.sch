v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -500 -320 -500 {}
L 4 0 -500 820 -500 {}
L 4 1000 -500 2400 -500 {}
L 4 1000 -200 2400 -200 {}
T {------------------------------------------------------------------------
servo_ota.sch  Servo OTA holding the CS drain at half supply
------------------------------------------------------------------------} -560 -760 0 0 0.4 0.4 {}
T {Pins} -560 -534 0 0 0.3 0.3 {}
T {Sense and reference dividers} 0 -534 0 0 0.3 0.3 {}
T {senses 5/6 of csd
far above the CS
drain impedance, 15 um
segments put the sense
pole near 20 MHz at tt} 200 -360 0 0 0.2 0.2 {}
T {0.12 pF, keeps RF off
the OTA input} 480 -400 0 0 0.2 0.2 {}
T {5/12 vdd reference, inputs
near 0.5 V put the tail midway
between MT1 and MB saturation
(vb4 up to 0.7 V at ff_hot)
same rhigh as the sense
divider, so corner and
temperature cancel} 200 40 0 0 0.2 0.2 {}
T {0.6 pF, reference decoupling} 480 120 0 0 0.2 0.2 {}
T {Tail mirror} 1000 -534 0 0 0.3 0.3 {}
T {ibn diode, 10 uA
L = 0.5 um as MT1} 1420 -400 0 0 0.2 0.2 {}
T {2x, 20 uA tail, VDSAT of
0.09 to 0.14 V leaves 50 mV
at 1.14 V and ss} 1820 -400 0 0 0.2 0.2 {}
T {Input pair and load} 1000 -234 0 0 0.3 0.3 {}
T {PMOS pair, inputs near 0.5 V
W/L = 48 for low VSG and VDSAT,
gate area of a 12 um x 1 um pair
for offset and the sense pole} 1820 -60 0 0 0.2 0.2 {}
T {mirror load
L = 4 um for output resistance} 1820 120 0 0 0.2 0.2 {}
T {output into vb4r, rppd so that
the loop gain holds 25 to 31 dB
over temperature and passives} 2240 60 0 0 0.2 0.2 {}
N 60 -430 60 -410 {}
N 420 -370 420 -350 {}
N 420 -290 420 -270 {}
N 420 150 420 170 {}
N 420 230 420 250 {}
N 1280 -430 1280 -410 {}
N 1280 -380 1360 -380 {}
N 1280 -350 1280 -330 {}
N 1220 -330 1280 -330 {}
N 1220 -380 1220 -330 {}
N 1220 -380 1240 -380 {}
N 1680 -430 1680 -410 {}
N 1680 -380 1760 -380 {}
N 1600 -380 1640 -380 {}
N 1680 -350 1680 -330 {}
N 1280 -100 1280 -70 {}
N 1280 -100 1480 -100 {}
N 1480 -100 1680 -100 {}
N 1680 -100 1680 -70 {}
N 1200 -40 1240 -40 {}
N 1600 -40 1640 -40 {}
N 1280 -40 1360 -40 {}
N 1680 -40 1760 -40 {}
N 1280 -10 1280 50 {}
N 1280 50 1280 110 {}
N 1680 -10 1680 50 {}
N 1680 50 1680 110 {}
N 1220 50 1280 50 {}
N 1220 50 1220 140 {}
N 1220 140 1240 140 {}
N 1600 140 1640 140 {}
N 1280 170 1280 190 {}
N 1680 170 1680 190 {}
N 1280 140 1360 140 {}
N 1680 140 1760 140 {}
N 1680 50 1900 50 {}
N 1900 50 2100 50 {}
N 2100 110 2100 130 {}
C {ipin.sym} -480 -440 0 0 {name=p1 lab=csd sim_pinnumber=1}
C {iopin.sym} -480 -400 0 0 {name=p2 lab=vb4r sim_pinnumber=2}
C {ipin.sym} -480 -360 0 0 {name=p3 lab=ibn sim_pinnumber=3}
C {opin.sym} -480 -320 0 0 {name=p4 lab=vb4 sim_pinnumber=4}
C {iopin.sym} -480 -280 0 0 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} -480 -240 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -380 0 0 {name=MT0
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -380 0 0 {name=MT1
l=0.5u
w=128u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 60 -380 0 0 {name=RA
w=0.5u
l=15u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=44.6k
}
C {sg13g2_pr/rhigh.sym} 60 -260 0 0 {name=RB[4:0]
w=0.5u
l=15u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=44.6k
}
C {sg13g2_pr/cap_cmim.sym} 420 -320 0 1 {name=CF
model=cap_cmim
w=9u
l=9u
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 60 0 0 0 {name=RC[6:0]
w=0.5u
l=15u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=44.6k
}
C {sg13g2_pr/rhigh.sym} 60 150 0 0 {name=RE[4:0]
w=0.5u
l=15u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=44.6k
}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 1 {name=CR
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -40 0 0 {name=MA
l=0.5u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -40 0 0 {name=MB
l=0.5u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 140 0 0 {name=MC
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 140 0 0 {name=MD
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2100 80 0 0 {name=RO
w=0.5u
l=34u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=17.6k
}
C {lab_pin.sym} 60 -350 0 0 {name=l1 sig_type=std_logic lab=csf}
C {lab_pin.sym} 60 -290 0 0 {name=l2 sig_type=std_logic lab=csf,sb[3:0]}
C {lab_pin.sym} 60 -430 0 1 {name=l3 sig_type=std_logic lab=csd}
C {lab_pin.sym} 60 -230 0 1 {name=l4 sig_type=std_logic lab=sb[3:0],vss}
C {lab_pin.sym} 420 -370 0 1 {name=l5 sig_type=std_logic lab=csf}
C {lab_pin.sym} 420 -270 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -30 0 1 {name=l7 sig_type=std_logic lab=vdd,rc[5:0]}
C {lab_pin.sym} 60 30 0 0 {name=l8 sig_type=std_logic lab=rc[5:0],ref}
C {lab_pin.sym} 60 120 0 0 {name=l9 sig_type=std_logic lab=ref,re[3:0]}
C {lab_pin.sym} 60 180 0 1 {name=l10 sig_type=std_logic lab=re[3:0],vss}
C {lab_pin.sym} 420 150 0 1 {name=l11 sig_type=std_logic lab=ref}
C {lab_pin.sym} 420 250 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 -380 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -330 0 1 {name=l15 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1680 -430 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -380 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 -380 0 0 {name=l18 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1680 -330 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1480 -100 0 1 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 -40 0 0 {name=l21 sig_type=std_logic lab=csf}
C {lab_pin.sym} 1600 -40 0 0 {name=l22 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1360 -40 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 -40 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 50 0 0 {name=l25 sig_type=std_logic lab=da}
C {lab_pin.sym} 1600 140 0 0 {name=l26 sig_type=std_logic lab=da}
C {lab_pin.sym} 1280 190 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 190 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 140 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 140 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 50 0 1 {name=l31 sig_type=std_logic lab=vb4}
C {lab_pin.sym} 2100 130 0 1 {name=l32 sig_type=std_logic lab=vb4r}
