v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LC oscillator core} 0 -760 0 0 0.5 0.5 {}
C {iopin.sym} 0 -700 0 0 {name=p1 lab=outp}
C {iopin.sym} 0 -670 0 0 {name=p2 lab=outn}
C {ipin.sym} 0 -640 0 0 {name=p3 lab=vtune}
C {ipin.sym} 0 -610 0 0 {name=p4 lab=bank3}
C {ipin.sym} 0 -580 0 0 {name=p5 lab=bank2}
C {ipin.sym} 0 -550 0 0 {name=p6 lab=bank1}
C {ipin.sym} 0 -520 0 0 {name=p7 lab=bank0}
C {ipin.sym} 0 -490 0 0 {name=p8 lab=itail}
C {iopin.sym} 0 -460 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 -430 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=Mpair_plus
l=0.13u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 180 -400 0 0 {name=l12 lab=outn}
C {lab_pin.sym} 220 -370 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 220 -400 0 1 {name=l14 lab=vss}
T {200 uA at gm/Id 20, gm 4 mS;
minimum length for low capacitance} 290 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=Mpair_minus
l=0.13u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -280 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 180 -250 0 0 {name=l16 lab=outp}
C {lab_pin.sym} 220 -220 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 220 -250 0 1 {name=l18 lab=vss}
T {matches Mpair_plus} 290 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=Mdiode
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=l19 lab=itail}
C {lab_pin.sym} 180 -100 0 0 {name=l20 lab=itail}
C {lab_pin.sym} 220 -70 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l22 lab=vss}
T {mirror unit, 20 uA;
long channel for output resistance} 290 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=Mtail
l=0.5u
w=5u
ng=1
m=20
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 20 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 180 50 0 0 {name=l24 lab=itail}
C {lab_pin.sym} 220 80 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 220 50 0 1 {name=l26 lab=vss}
T {20 units, 400 uA tail nominal;
440 uA at tt, as its drain sits higher} 290 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=Mvaractor_plus
l=0.3u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 1 {name=l27 lab=vtune}
C {lab_pin.sym} 580 -400 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 620 -370 0 1 {name=l29 lab=vtune}
C {lab_pin.sym} 620 -400 0 1 {name=l30 lab=vss}
T {inversion-mode varactor, about 40 fF swing a side
for 2 LSB of fine tune; short channel for Q} 690 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=Mvaractor_minus
l=0.3u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -280 0 1 {name=l31 lab=vtune}
C {lab_pin.sym} 580 -250 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 620 -220 0 1 {name=l33 lab=vtune}
C {lab_pin.sym} 620 -250 0 1 {name=l34 lab=vss}
T {matches Mvaractor_plus} 690 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=Cfixed_plus
model=cap_cmim
w=8.3e-6
l=8.3e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -130 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 600 -70 0 1 {name=l36 lab=outp}
T {0.22 pF differential, cut from 0.3 pF to make room for
the drawn core's wiring, which puts code 0 near 2.62 GHz;
half of it with the bottom plate on each node} 670 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 50 0 0 {name=Cfixed_minus
model=cap_cmim
w=8.3e-6
l=8.3e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 20 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 600 80 0 1 {name=l38 lab=outn}
T {matches Cfixed_plus, turned over} 670 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=Cbank0_plus
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -430 0 1 {name=l39 lab=switch0_plus}
C {lab_pin.sym} 1000 -370 0 1 {name=l40 lab=outp}
T {unit of 30 fF a side, for about 10 fF
differential per code; bottom plate on the tank} 1070 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=Cbank0_minus
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -130 0 1 {name=l41 lab=switch0_minus}
C {lab_pin.sym} 1000 -70 0 1 {name=l42 lab=outn}
T {matches Cbank0_plus} 1070 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=Mswitch0
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -280 0 1 {name=l43 lab=switch0_plus}
C {lab_pin.sym} 980 -250 0 0 {name=l44 lab=bank0}
C {lab_pin.sym} 1020 -220 0 1 {name=l45 lab=switch0_minus}
C {lab_pin.sym} 1020 -250 0 1 {name=l46 lab=vss}
T {unit Ron 180 ohm, Q about 26 with its MIMs} 1090 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 50 0 0 {name=Rhold0_plus
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 20 0 1 {name=l47 lab=switch0_plus}
C {lab_pin.sym} 1000 80 0 1 {name=l48 lab=vss}
T {about 60 kohm, holds the switch
node at 0 V, 27 times the unit's
2.2 kohm reactance} 1070 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1150 110 0 0 {name=Rhold0_minus
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1150 80 0 1 {name=l49 lab=switch0_minus}
C {lab_pin.sym} 1150 140 0 1 {name=l50 lab=vss}
T {as Rhold0_plus} 1220 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=Cbank1_plus
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=2
spiceprefix=X
}
C {lab_pin.sym} 1400 -430 0 1 {name=l51 lab=switch1_plus}
C {lab_pin.sym} 1400 -370 0 1 {name=l52 lab=outp}
T {2 units} 1470 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -100 0 0 {name=Cbank1_minus
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=2
spiceprefix=X
}
C {lab_pin.sym} 1400 -130 0 1 {name=l53 lab=switch1_minus}
C {lab_pin.sym} 1400 -70 0 1 {name=l54 lab=outn}
T {matches Cbank1_plus} 1470 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -250 0 0 {name=Mswitch1
l=0.13u
w=5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -280 0 1 {name=l55 lab=switch1_plus}
C {lab_pin.sym} 1380 -250 0 0 {name=l56 lab=bank1}
C {lab_pin.sym} 1420 -220 0 1 {name=l57 lab=switch1_minus}
C {lab_pin.sym} 1420 -250 0 1 {name=l58 lab=vss}
T {2 units} 1490 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 50 0 0 {name=Rhold1_plus
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 20 0 1 {name=l59 lab=switch1_plus}
C {lab_pin.sym} 1400 80 0 1 {name=l60 lab=vss}
T {as Rhold0_plus} 1470 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1550 110 0 0 {name=Rhold1_minus
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1550 80 0 1 {name=l61 lab=switch1_minus}
C {lab_pin.sym} 1550 140 0 1 {name=l62 lab=vss}
T {as Rhold0_plus} 1620 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=Cbank2_plus
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 1800 -430 0 1 {name=l63 lab=switch2_plus}
C {lab_pin.sym} 1800 -370 0 1 {name=l64 lab=outp}
T {4 units} 1870 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -100 0 0 {name=Cbank2_minus
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 1800 -130 0 1 {name=l65 lab=switch2_minus}
C {lab_pin.sym} 1800 -70 0 1 {name=l66 lab=outn}
T {matches Cbank2_plus} 1870 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=Mswitch2
l=0.13u
w=5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -280 0 1 {name=l67 lab=switch2_plus}
C {lab_pin.sym} 1780 -250 0 0 {name=l68 lab=bank2}
C {lab_pin.sym} 1820 -220 0 1 {name=l69 lab=switch2_minus}
C {lab_pin.sym} 1820 -250 0 1 {name=l70 lab=vss}
T {4 units} 1890 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 50 0 0 {name=Rhold2_plus
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 20 0 1 {name=l71 lab=switch2_plus}
C {lab_pin.sym} 1800 80 0 1 {name=l72 lab=vss}
T {as Rhold0_plus} 1870 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1950 110 0 0 {name=Rhold2_minus
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1950 80 0 1 {name=l73 lab=switch2_minus}
C {lab_pin.sym} 1950 140 0 1 {name=l74 lab=vss}
T {as Rhold0_plus} 2020 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -400 0 0 {name=Cbank3_plus
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=8
spiceprefix=X
}
C {lab_pin.sym} 2200 -430 0 1 {name=l75 lab=switch3_plus}
C {lab_pin.sym} 2200 -370 0 1 {name=l76 lab=outp}
T {8 units} 2270 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -100 0 0 {name=Cbank3_minus
model=cap_cmim
w=4.2e-6
l=4.2e-6
m=8
spiceprefix=X
}
C {lab_pin.sym} 2200 -130 0 1 {name=l77 lab=switch3_minus}
C {lab_pin.sym} 2200 -70 0 1 {name=l78 lab=outn}
T {matches Cbank3_plus} 2270 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -250 0 0 {name=Mswitch3
l=0.13u
w=5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -280 0 1 {name=l79 lab=switch3_plus}
C {lab_pin.sym} 2180 -250 0 0 {name=l80 lab=bank3}
C {lab_pin.sym} 2220 -220 0 1 {name=l81 lab=switch3_minus}
C {lab_pin.sym} 2220 -250 0 1 {name=l82 lab=vss}
T {8 units} 2290 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 50 0 0 {name=Rhold3_plus
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 20 0 1 {name=l83 lab=switch3_plus}
C {lab_pin.sym} 2200 80 0 1 {name=l84 lab=vss}
T {as Rhold0_plus} 2270 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2350 110 0 0 {name=Rhold3_minus
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2350 80 0 1 {name=l85 lab=switch3_minus}
C {lab_pin.sym} 2350 140 0 1 {name=l86 lab=vss}
T {as Rhold0_plus} 2420 80 0 0 0.2 0.2 {}
