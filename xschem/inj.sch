v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Injection stage} 0 -760 0 0 0.5 0.5 {}
T {2 pF DC block, because rf_in sits at 0 V.
Its -33 ohm is absorbed by the match
inductor. Bottom plate on g} 120 -660 0 0 0.2 0.2 {}
T {0.41 pF shunt arm of the L match,
Q about 3 with the gate capacitance} 340 -660 0 0 0.2 0.2 {}
T {470 ohm termination, matched to 50 ohm
with the inductor loss, returned to
the bias diode} 560 -660 0 0 0.2 0.2 {}
T {100 uA at gm/Id 17, gm 1.7 mS, so 26 mV
at the gate injects 40 uA. 20 fingers
of the diode's unit} 120 -290 0 0 0.2 0.2 {}
T {cascode takes the tank swing, gate at
vdd, adds 14 fF and 75 kohm to outp} 120 -460 0 0 0.2 0.2 {}
T {balance dummy, carries no current.
23 um because an off cascode shows
less drain capacitance than a biased
one: within 0.6 fF of outp at corners} 420 -460 0 0 0.2 0.2 {}
T {dummy gate on vss, so the pair is off
and cascode_n floats near vdd - Vth} 420 -290 0 0 0.2 0.2 {}
T {5 uA, one finger,
1:20 mirror} 720 -290 0 0 0.2 0.2 {}
T {cascode replica at 1:20, gives the diode
the Vds of M_injection, so the mirror
holds at 0.9 V and -20 C} 720 -460 0 0 0.2 0.2 {}
T {2 pF, 33 ohm at 2.44 GHz, RF ground
for the termination. Kept small because
the 5 uA charges it and C_block after en} 920 -290 0 0 0.2 0.2 {}
C {ipin.sym} 0 -700 0 0 {name=p1 lab=g}
C {iopin.sym} 0 -670 0 0 {name=p2 lab=outp}
C {iopin.sym} 0 -640 0 0 {name=p3 lab=outn}
C {ipin.sym} 0 -610 0 0 {name=p4 lab=ibias}
C {iopin.sym} 0 -580 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -550 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 120 -700 0 0 {name=C_block
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 120 -730 0 1 {name=p7 lab=injection_gate}
C {lab_pin.sym} 120 -670 0 1 {name=p8 lab=g}
C {sg13g2_pr/cap_cmim.sym} 340 -700 0 0 {name=C_shunt
model=cap_cmim
w=16.5e-6
l=16.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 -730 0 1 {name=p9 lab=injection_gate}
C {lab_pin.sym} 340 -670 0 1 {name=p10 lab=vss}
C {sg13g2_pr/rppd.sym} 560 -700 0 0 {name=R_termination
w=1e-6
l=1.55e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -730 0 1 {name=p11 lab=injection_gate}
C {lab_pin.sym} 560 -670 0 1 {name=p12 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M_cascode
l=0.13u
w=20u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 1 {name=p13 lab=outp}
C {lab_pin.sym} 180 -400 0 0 {name=p14 lab=vdd}
C {lab_pin.sym} 220 -370 0 1 {name=p15 lab=cascode_p}
C {lab_pin.sym} 220 -400 0 1 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=M_injection
l=0.13u
w=30u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -270 0 1 {name=p17 lab=cascode_p}
C {lab_pin.sym} 180 -240 0 0 {name=p18 lab=injection_gate}
C {lab_pin.sym} 220 -210 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 220 -240 0 1 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=M_dummy_cascode
l=0.13u
w=23u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -430 0 1 {name=p21 lab=outn}
C {lab_pin.sym} 480 -400 0 0 {name=p22 lab=vdd}
C {lab_pin.sym} 520 -370 0 1 {name=p23 lab=cascode_n}
C {lab_pin.sym} 520 -400 0 1 {name=p24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -240 0 0 {name=M_dummy
l=0.13u
w=30u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -270 0 1 {name=p25 lab=cascode_n}
C {lab_pin.sym} 480 -240 0 0 {name=p26 lab=vss}
C {lab_pin.sym} 520 -210 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 520 -240 0 1 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M_replica
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -430 0 1 {name=p35 lab=ibias}
C {lab_pin.sym} 780 -400 0 0 {name=p36 lab=vdd}
C {lab_pin.sym} 820 -370 0 1 {name=p37 lab=diode_drain}
C {lab_pin.sym} 820 -400 0 1 {name=p38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=M_diode
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -270 0 1 {name=p29 lab=diode_drain}
C {lab_pin.sym} 780 -240 0 0 {name=p30 lab=ibias}
C {lab_pin.sym} 820 -210 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 820 -240 0 1 {name=p32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -240 0 0 {name=C_ground
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -270 0 1 {name=p33 lab=ibias}
C {lab_pin.sym} 1000 -210 0 1 {name=p34 lab=vss}
