v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 0 -760 0 0 0.5 0.5 {}
T {inverts en for the clamp,
minimum size} 640 -680 0 0 0.2 0.2 {}
T {minimum size} 640 -540 0 0 0.2 0.2 {}
T {holds iref near 10 mV with en low,
so the 10 uA source has a path} 1000 -680 0 0 0.2 0.2 {}
T {pulls the PMOS gates to vdd
with en low, every branch off} 1000 -540 0 0 0.2 0.2 {}
T {10 uA diode, long channel for
low noise and output resistance} 280 -340 0 0 0.2 0.2 {}
T {1:1, 10 uA into the PMOS diode} 640 -340 0 0 0.2 0.2 {}
T {10 fingers, 10 uA. L of 4 um keeps
gm/Id near 6.5 for low noise in idet} 1000 -340 0 0 0.2 0.2 {}
T {20 fingers, 20 uA} 280 -140 0 0 0.2 0.2 {}
T {2 fingers, 2 uA} 640 -140 0 0 0.2 0.2 {}
T {5 fingers, 5 uA} 1000 -140 0 0 0.2 0.2 {}
T {2 fingers, 2 uA} 1360 -140 0 0 0.2 0.2 {}
T {2 fingers, 2 uA} 1720 -140 0 0 0.2 0.2 {}
T {couples the en edge onto kick, about 0.3 pF;
bottom plate on the driven en} 1430 -700 0 0 0.2 0.2 {}
T {about 100 kohm, 30 ns pulse with Ckick,
holds kick at 0 V between edges} 1430 -540 0 0 0.2 0.2 {}
T {pulls det_out under its level for the
kick, so the detector settles from below;
about 0.5 kohm on, off between edges} 1790 -700 0 0 0.2 0.2 {}
C {ipin.sym} 0 -700 0 0 {name=p1 lab=iref}
C {ipin.sym} 0 -670 0 0 {name=p2 lab=en}
C {opin.sym} 0 -640 0 0 {name=p3 lab=itail}
C {opin.sym} 0 -610 0 0 {name=p4 lab=idet}
C {opin.sym} 0 -580 0 0 {name=p5 lab=iinj}
C {opin.sym} 0 -550 0 0 {name=p6 lab=ib1}
C {opin.sym} 0 -520 0 0 {name=p7 lab=ib2}
C {iopin.sym} 0 -490 0 0 {name=p58 lab=det_out}
C {iopin.sym} 0 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 -430 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -640 0 0 {name=Minvert_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -670 0 1 {name=p10 lab=vdd}
C {lab_pin.sym} 540 -640 0 0 {name=p11 lab=en}
C {lab_pin.sym} 580 -610 0 1 {name=p12 lab=disable}
C {lab_pin.sym} 580 -640 0 1 {name=p13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -500 0 0 {name=Minvert_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -530 0 1 {name=p14 lab=disable}
C {lab_pin.sym} 540 -500 0 0 {name=p15 lab=en}
C {lab_pin.sym} 580 -470 0 1 {name=p16 lab=vss}
C {lab_pin.sym} 580 -500 0 1 {name=p17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -640 0 0 {name=Mclamp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -670 0 1 {name=p18 lab=iref}
C {lab_pin.sym} 900 -640 0 0 {name=p19 lab=disable}
C {lab_pin.sym} 940 -610 0 1 {name=p20 lab=vss}
C {lab_pin.sym} 940 -640 0 1 {name=p21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -500 0 0 {name=Mrelease
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -530 0 1 {name=p22 lab=vdd}
C {lab_pin.sym} 900 -500 0 0 {name=p23 lab=en}
C {lab_pin.sym} 940 -470 0 1 {name=p24 lab=mirror}
C {lab_pin.sym} 940 -500 0 1 {name=p25 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=Mreference
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=p26 lab=iref}
C {lab_pin.sym} 180 -300 0 0 {name=p27 lab=iref}
C {lab_pin.sym} 220 -270 0 1 {name=p28 lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=p29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=Mfold
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -330 0 1 {name=p30 lab=mirror}
C {lab_pin.sym} 540 -300 0 0 {name=p31 lab=iref}
C {lab_pin.sym} 580 -270 0 1 {name=p32 lab=vss}
C {lab_pin.sym} 580 -300 0 1 {name=p33 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -300 0 0 {name=Mdiode
l=4u
w=10u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -330 0 1 {name=p34 lab=vdd}
C {lab_pin.sym} 900 -300 0 0 {name=p35 lab=mirror}
C {lab_pin.sym} 940 -270 0 1 {name=p36 lab=mirror}
C {lab_pin.sym} 940 -300 0 1 {name=p37 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=Mtail
l=4u
w=20u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=p38 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=p39 lab=mirror}
C {lab_pin.sym} 220 -70 0 1 {name=p40 lab=itail}
C {lab_pin.sym} 220 -100 0 1 {name=p41 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -100 0 0 {name=Mdet
l=4u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -130 0 1 {name=p42 lab=vdd}
C {lab_pin.sym} 540 -100 0 0 {name=p43 lab=mirror}
C {lab_pin.sym} 580 -70 0 1 {name=p44 lab=idet}
C {lab_pin.sym} 580 -100 0 1 {name=p45 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -100 0 0 {name=Minj
l=4u
w=5u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -130 0 1 {name=p46 lab=vdd}
C {lab_pin.sym} 900 -100 0 0 {name=p47 lab=mirror}
C {lab_pin.sym} 940 -70 0 1 {name=p48 lab=iinj}
C {lab_pin.sym} 940 -100 0 1 {name=p49 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -100 0 0 {name=Mbb1
l=4u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -130 0 1 {name=p50 lab=vdd}
C {lab_pin.sym} 1260 -100 0 0 {name=p51 lab=mirror}
C {lab_pin.sym} 1300 -70 0 1 {name=p52 lab=ib1}
C {lab_pin.sym} 1300 -100 0 1 {name=p53 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -100 0 0 {name=Mbb2
l=4u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 -130 0 1 {name=p54 lab=vdd}
C {lab_pin.sym} 1620 -100 0 0 {name=p55 lab=mirror}
C {lab_pin.sym} 1660 -70 0 1 {name=p56 lab=ib2}
C {lab_pin.sym} 1660 -100 0 1 {name=p57 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1360 -640 0 0 {name=Ckick
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1360 -670 0 1 {name=p59 lab=kick}
C {lab_pin.sym} 1360 -610 0 1 {name=p60 lab=en}
C {sg13g2_pr/rhigh.sym} 1360 -500 0 0 {name=Rkick
w=0.5e-6
l=37e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 -530 0 1 {name=p61 lab=kick}
C {lab_pin.sym} 1360 -470 0 1 {name=p62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -640 0 0 {name=Mdischarge
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -670 0 1 {name=p63 lab=det_out}
C {lab_pin.sym} 1700 -640 0 0 {name=p64 lab=kick}
C {lab_pin.sym} 1740 -610 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 1740 -640 0 1 {name=p66 lab=vss}
