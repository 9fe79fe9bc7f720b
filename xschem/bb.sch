v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Baseband amplifier} 0 -760 0 0 0.5 0.5 {}
T {inverts en for the gate switches,
minimum size} 640 -700 0 0 0.2 0.2 {}
T {holds gate1 at ib1, which bias ties to
vss, while en is low. det_out rises when
the detector turns off and would lift
gate1 through Ccouple1 for about 100 us.
Returned to ib1 and not to vss, so that
it holds no voltage while en is high and
its leakage does not pull gate1 down
through Rbias1 at ff_hot} 1000 -700 0 0 0.2 0.2 {}
T {holds gate2 at ib2 while en is low,
as Moff1} 1380 -700 0 0 0.2 0.2 {}
T {4 uA in, twice the second stage's,
to slew Ccouple1. Two fingers of
Mstage1 wide, because the stage
drain sits 0.25 V higher, so the
stage draws 17 uA} 280 -420 0 0 0.2 0.2 {}
T {7.3 Mohm, 2.2 kHz with Ccouple1,
3.7 kHz at ff_hot} 640 -420 0 0 0.2 0.2 {}
T {shorts Rbias1 while settle is high.
5 um holds gate1 within 1 mV of
its diode from 1.9 us after en
at ss_cold} 1000 -420 0 0 0.2 0.2 {}
T {10 pF in one instance. Its kT/C noise
at the first gate is most of the input
noise: 4 pF cost 1.6 dB of sensitivity.
Bottom plate on in} 1380 -420 0 0 0.2 0.2 {}
T {17 uA at gm/Id 20, gm 0.34 mS.
L of 1 um for flicker noise} 1740 -420 0 0 0.2 0.2 {}
T {28 kohm, drain near 0.52 V,
31 dB over both stages} 2100 -420 0 0 0.2 0.2 {}
T {2 uA in. Wider than a finger of
Mstage2 (3 um), because the stage
drain sits 0.25 V higher, so the
stage draws 17 uA} 280 -160 0 0 0.2 0.2 {}
T {27 Mohm, 3.0 kHz with Ccouple2,
5.0 kHz at ff_hot} 640 -160 0 0 0.2 0.2 {}
T {shorts Rbias2 while settle is high.
Three times Msettle1: its kick on
opening offsets Msettle1's kick
after one stage of gain} 1000 -160 0 0 0.2 0.2 {}
T {2 pF, recharged by the 2 uA diode
branch within the settle time.
Bottom plate on drain1} 1380 -160 0 0 0.2 0.2 {}
T {17 uA at gm/Id 20, gm 0.34 mS.
L of 1 um for flicker noise} 1740 -160 0 0 0.2 0.2 {}
T {28 kohm, drain near 0.52 V,
31 dB over both stages} 2100 -160 0 0 0.2 0.2 {}
C {ipin.sym} 0 -700 0 0 {name=p1 lab=in}
C {opin.sym} 0 -670 0 0 {name=p2 lab=out}
C {ipin.sym} 0 -640 0 0 {name=p3 lab=ib1}
C {ipin.sym} 0 -610 0 0 {name=p4 lab=ib2}
C {ipin.sym} 0 -580 0 0 {name=p5 lab=settle}
C {ipin.sym} 0 -550 0 0 {name=p60 lab=en}
C {iopin.sym} 0 -520 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 -490 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -380 0 0 {name=Mdiode1
l=1u
w=6.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -410 0 1 {name=p8 lab=ib1}
C {lab_pin.sym} 180 -380 0 0 {name=p9 lab=ib1}
C {lab_pin.sym} 220 -350 0 1 {name=p10 lab=vss}
C {lab_pin.sym} 220 -380 0 1 {name=p11 lab=vss}
C {sg13g2_pr/rhigh.sym} 560 -380 0 0 {name=Rbias1
w=0.5e-6
l=50e-6
model=rhigh
body=vss
spiceprefix=X
b=48
m=1
}
C {lab_pin.sym} 560 -410 0 1 {name=p12 lab=ib1}
C {lab_pin.sym} 560 -350 0 1 {name=p13 lab=gate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -380 0 0 {name=Msettle1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -410 0 1 {name=p14 lab=ib1}
C {lab_pin.sym} 900 -380 0 0 {name=p15 lab=settle}
C {lab_pin.sym} 940 -350 0 1 {name=p16 lab=gate1}
C {lab_pin.sym} 940 -380 0 1 {name=p17 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -380 0 0 {name=Ccouple1
model=cap_cmim
w=81.5e-6
l=81.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 -410 0 1 {name=p18 lab=gate1}
C {lab_pin.sym} 1300 -350 0 1 {name=p19 lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -380 0 0 {name=Mstage1
l=1u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -410 0 1 {name=p20 lab=drain1}
C {lab_pin.sym} 1640 -380 0 0 {name=p21 lab=gate1}
C {lab_pin.sym} 1680 -350 0 1 {name=p22 lab=vss}
C {lab_pin.sym} 1680 -380 0 1 {name=p23 lab=vss}
C {sg13g2_pr/rppd.sym} 2020 -380 0 0 {name=Rload1
w=1e-6
l=110e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2020 -410 0 1 {name=p24 lab=vdd}
C {lab_pin.sym} 2020 -350 0 1 {name=p25 lab=drain1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=Mdiode2
l=1u
w=3.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -150 0 1 {name=p26 lab=ib2}
C {lab_pin.sym} 180 -120 0 0 {name=p27 lab=ib2}
C {lab_pin.sym} 220 -90 0 1 {name=p28 lab=vss}
C {lab_pin.sym} 220 -120 0 1 {name=p29 lab=vss}
C {sg13g2_pr/rhigh.sym} 560 -120 0 0 {name=Rbias2
w=0.5e-6
l=125e-6
model=rhigh
body=vss
spiceprefix=X
b=71
m=1
}
C {lab_pin.sym} 560 -150 0 1 {name=p30 lab=ib2}
C {lab_pin.sym} 560 -90 0 1 {name=p31 lab=gate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -120 0 0 {name=Msettle2
l=0.13u
w=15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -150 0 1 {name=p32 lab=ib2}
C {lab_pin.sym} 900 -120 0 0 {name=p33 lab=settle}
C {lab_pin.sym} 940 -90 0 1 {name=p34 lab=gate2}
C {lab_pin.sym} 940 -120 0 1 {name=p35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -120 0 0 {name=Ccouple2
model=cap_cmim
w=36.4e-6
l=36.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 -150 0 1 {name=p36 lab=gate2}
C {lab_pin.sym} 1300 -90 0 1 {name=p37 lab=drain1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -120 0 0 {name=Mstage2
l=1u
w=24u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -150 0 1 {name=p38 lab=out}
C {lab_pin.sym} 1640 -120 0 0 {name=p39 lab=gate2}
C {lab_pin.sym} 1680 -90 0 1 {name=p40 lab=vss}
C {lab_pin.sym} 1680 -120 0 1 {name=p41 lab=vss}
C {sg13g2_pr/rppd.sym} 2020 -120 0 0 {name=Rload2
w=1e-6
l=110e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2020 -150 0 1 {name=p42 lab=vdd}
C {lab_pin.sym} 2020 -90 0 1 {name=p43 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -650 0 0 {name=Minvert_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -680 0 1 {name=p61 lab=vdd}
C {lab_pin.sym} 540 -650 0 0 {name=p62 lab=en}
C {lab_pin.sym} 580 -620 0 1 {name=p63 lab=en_bar}
C {lab_pin.sym} 580 -650 0 1 {name=p64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -560 0 0 {name=Minvert_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -590 0 1 {name=p65 lab=en_bar}
C {lab_pin.sym} 540 -560 0 0 {name=p66 lab=en}
C {lab_pin.sym} 580 -530 0 1 {name=p67 lab=vss}
C {lab_pin.sym} 580 -560 0 1 {name=p68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -600 0 0 {name=Moff1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -630 0 1 {name=p69 lab=gate1}
C {lab_pin.sym} 900 -600 0 0 {name=p70 lab=en_bar}
C {lab_pin.sym} 940 -570 0 1 {name=p71 lab=ib1}
C {lab_pin.sym} 940 -600 0 1 {name=p72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -600 0 0 {name=Moff2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -630 0 1 {name=p73 lab=gate2}
C {lab_pin.sym} 1280 -600 0 0 {name=p74 lab=en_bar}
C {lab_pin.sym} 1320 -570 0 1 {name=p75 lab=ib2}
C {lab_pin.sym} 1320 -600 0 1 {name=p76 lab=vss}
