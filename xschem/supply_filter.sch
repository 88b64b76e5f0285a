v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -500 -320 -500 {}
L 4 0 -500 460 -500 {}
L 4 600 -500 1560 -500 {}
T {------------------------------------------------------------------------
supply_filter.sch  Damped RC filter between the supply pin and the IP
------------------------------------------------------------------------} -560 -760 0 0 0.4 0.4 {}
T {Pins} -560 -534 0 0 0.3 0.3 {}
T {Series resistor} 0 -534 0 0 0.3 0.3 {}
T {5 ohm in six 11 um stripes, 0.07 mA/um
17 to 21 mV of drop costs 0.035 dB of gain
damps the 1 nH pin with the decap} 120 -390 0 0 0.2 0.2 {}
T {Decap} 600 -534 0 0 0.3 0.3 {}
T {2 ohm in eight 20 um stripes in series with the decap
a resistive rather than capacitive supply at 1 GHz
keeps the CS output's N/P product cancelled} 720 -390 0 0 0.2 0.2 {}
T {121 pF in eight 600 um units, 10 um fingers
L = 2 um keeps the channel at 0.13 ohm
pin resonance at 0.46 GHz, overdamped} 1240 -390 0 0 0.2 0.2 {}
N 80 -400 80 -380 {}
N 80 -320 80 -300 {}
N 680 -400 680 -380 {}
N 680 -320 680 -300 {}
N 1120 -400 1120 -380 {}
N 1060 -350 1080 -350 {}
N 1120 -320 1120 -300 {}
N 1120 -350 1200 -350 {}
C {iopin.sym} -480 -440 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -480 -400 0 0 {name=p2 lab=vddf sim_pinnumber=2}
C {iopin.sym} -480 -360 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {sg13g2_pr/rppd.sym} 80 -350 0 0 {name=RF[5:0]
w=11u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=30
}
C {sg13g2_pr/rppd.sym} 680 -350 0 0 {name=RE[7:0]
w=20u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=16.5
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -350 0 0 {name=MC[7:0]
l=2u
w=600u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 -400 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -300 0 1 {name=l2 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 680 -400 0 1 {name=l3 sig_type=std_logic lab=vddf}
C {lab_pin.sym} 680 -300 0 1 {name=l4 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 1120 -400 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -350 0 0 {name=l6 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 1120 -300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -350 0 1 {name=l8 sig_type=std_logic lab=vss}
