v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} 0 -760 0 0 0.5 0.5 {}
C {ipin.sym} 0 -700 0 0 {name=p1 lab=iref}
C {ipin.sym} 0 -670 0 0 {name=p2 lab=en}
C {opin.sym} 0 -640 0 0 {name=p3 lab=itail}
C {opin.sym} 0 -610 0 0 {name=p4 lab=idet}
C {opin.sym} 0 -580 0 0 {name=p5 lab=iinj}
C {opin.sym} 0 -550 0 0 {name=p6 lab=ib1}
C {opin.sym} 0 -520 0 0 {name=p7 lab=ib2}
C {iopin.sym} 0 -490 0 0 {name=p8 lab=det_out}
C {iopin.sym} 0 -460 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 -430 0 0 {name=p10 lab=vss}
T {inverts en, minimum size} 360 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -640 0 0 {name=Minvert_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -670 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 260 -640 0 0 {name=p22 lab=en}
C {lab_pin.sym} 300 -610 0 1 {name=p23 lab=en_bar}
C {lab_pin.sym} 300 -640 0 1 {name=p24 lab=vdd}
T {minimum size} 360 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -500 0 0 {name=Minvert_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -530 0 1 {name=p25 lab=en_bar}
C {lab_pin.sym} 260 -500 0 0 {name=p26 lab=en}
C {lab_pin.sym} 300 -470 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 300 -500 0 1 {name=p28 lab=vss}
T {restores en with a fast edge, so the
pulse is the same for any en edge} 720 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -640 0 0 {name=Mbuffer_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -670 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 620 -640 0 0 {name=p30 lab=en_bar}
C {lab_pin.sym} 660 -610 0 1 {name=p31 lab=en_fast}
C {lab_pin.sym} 660 -640 0 1 {name=p32 lab=vdd}
T {minimum size} 720 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -500 0 0 {name=Mbuffer_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -530 0 1 {name=p33 lab=en_fast}
C {lab_pin.sym} 620 -500 0 0 {name=p34 lab=en_bar}
C {lab_pin.sym} 660 -470 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 660 -500 0 1 {name=p36 lab=vss}
T {about 100 kohm; with Cdelay a pulse
of 15 to 50 ns over the corners} 1060 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 -640 0 0 {name=Rdelay
w=0.5e-6
l=37e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -670 0 1 {name=p37 lab=en_fast}
C {lab_pin.sym} 1000 -610 0 1 {name=p38 lab=delayed}
T {about 0.3 pF, bottom plate on vss} 1060 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -500 0 0 {name=Cdelay
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -530 0 1 {name=p39 lab=delayed}
C {lab_pin.sym} 1000 -470 0 1 {name=p40 lab=vss}
T {NOR of en_bar and delayed:
kick is high from en rising until
delayed passes mid-supply} 1440 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -640 0 0 {name=Mnor_delayed_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -670 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} 1340 -640 0 0 {name=p42 lab=delayed}
C {lab_pin.sym} 1380 -610 0 1 {name=p43 lab=nor_mid}
C {lab_pin.sym} 1380 -640 0 1 {name=p44 lab=vdd}
T {beside kick, so kick falls
at once with en} 1440 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -500 0 0 {name=Mnor_en_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -530 0 1 {name=p45 lab=nor_mid}
C {lab_pin.sym} 1340 -500 0 0 {name=p46 lab=en_bar}
C {lab_pin.sym} 1380 -470 0 1 {name=p47 lab=kick}
C {lab_pin.sym} 1380 -500 0 1 {name=p48 lab=vdd}
T {minimum size} 1800 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -640 0 0 {name=Mnor_en_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -670 0 1 {name=p49 lab=kick}
C {lab_pin.sym} 1700 -640 0 0 {name=p50 lab=en_bar}
C {lab_pin.sym} 1740 -610 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 1740 -640 0 1 {name=p52 lab=vss}
T {minimum size} 1800 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -500 0 0 {name=Mnor_delayed_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -530 0 1 {name=p53 lab=kick}
C {lab_pin.sym} 1700 -500 0 0 {name=p54 lab=delayed}
C {lab_pin.sym} 1740 -470 0 1 {name=p55 lab=vss}
C {lab_pin.sym} 1740 -500 0 1 {name=p56 lab=vss}
T {pulls det_out under its level for the pulse,
so the detector settles from below; 0.5 um long,
so that the coupling MIM drags ib1 no lower
than about -0.2 V at ff_hot} 2160 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -640 0 0 {name=Mdischarge
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -670 0 1 {name=p57 lab=det_out}
C {lab_pin.sym} 2060 -640 0 0 {name=p58 lab=kick}
C {lab_pin.sym} 2100 -610 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 2100 -640 0 1 {name=p60 lab=vss}
T {pulls the PMOS gates to vdd
with en low, every branch off} 2160 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -500 0 0 {name=Mrelease
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -530 0 1 {name=p61 lab=vdd}
C {lab_pin.sym} 2060 -500 0 0 {name=p62 lab=en}
C {lab_pin.sym} 2100 -470 0 1 {name=p63 lab=mirror}
C {lab_pin.sym} 2100 -500 0 1 {name=p64 lab=vdd}
T {10 uA diode, 2 uA a finger; long
channel for low noise and output resistance} 360 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -300 0 0 {name=Mreference
l=4u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -330 0 1 {name=p65 lab=iref}
C {lab_pin.sym} 260 -300 0 0 {name=p66 lab=iref}
C {lab_pin.sym} 300 -270 0 1 {name=p67 lab=vss}
C {lab_pin.sym} 300 -300 0 1 {name=p68 lab=vss}
T {2 fingers, 4 uA into the PMOS diode;
the least that turns the branches on
within 0.5 us} 720 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -300 0 0 {name=Mfold
l=4u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -330 0 1 {name=p69 lab=mirror}
C {lab_pin.sym} 620 -300 0 0 {name=p70 lab=iref}
C {lab_pin.sym} 660 -270 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 660 -300 0 1 {name=p72 lab=vss}
T {4 fingers, 1 uA a finger. L of 4 um keeps
gm/Id near 6.5 for low noise in idet} 1080 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=Mdiode
l=4u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -330 0 1 {name=p73 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=p74 lab=mirror}
C {lab_pin.sym} 1020 -270 0 1 {name=p75 lab=mirror}
C {lab_pin.sym} 1020 -300 0 1 {name=p76 lab=vdd}
T {17 fingers, 17 uA, which holds the
supply power under 0.60 mW at tt} 360 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -100 0 0 {name=Mtail
l=4u
w=17u
ng=17
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 -130 0 1 {name=p77 lab=vdd}
C {lab_pin.sym} 260 -100 0 0 {name=p78 lab=mirror}
C {lab_pin.sym} 300 -70 0 1 {name=p79 lab=itail}
C {lab_pin.sym} 300 -100 0 1 {name=p80 lab=vdd}
T {2 fingers, 2 uA} 720 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=Mdet
l=4u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -130 0 1 {name=p81 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=p82 lab=mirror}
C {lab_pin.sym} 660 -70 0 1 {name=p83 lab=idet}
C {lab_pin.sym} 660 -100 0 1 {name=p84 lab=vdd}
T {5 fingers, 5 uA} 1080 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=Minj
l=4u
w=5u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 1 {name=p85 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=p86 lab=mirror}
C {lab_pin.sym} 1020 -70 0 1 {name=p87 lab=iinj}
C {lab_pin.sym} 1020 -100 0 1 {name=p88 lab=vdd}
T {4 fingers, 4 uA, to slew the 10 pF
first coupling MIM while settle is high} 1440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -100 0 0 {name=Mbb1
l=4u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -130 0 1 {name=p89 lab=vdd}
C {lab_pin.sym} 1340 -100 0 0 {name=p90 lab=mirror}
C {lab_pin.sym} 1380 -70 0 1 {name=p91 lab=ib1}
C {lab_pin.sym} 1380 -100 0 1 {name=p92 lab=vdd}
T {2 fingers, 2 uA} 1800 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -100 0 0 {name=Mbb2
l=4u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -130 0 1 {name=p93 lab=vdd}
C {lab_pin.sym} 1700 -100 0 0 {name=p94 lab=mirror}
C {lab_pin.sym} 1740 -70 0 1 {name=p95 lab=ib2}
C {lab_pin.sym} 1740 -100 0 1 {name=p96 lab=vdd}
T {ties each branch output to vss with en low,
so the blocks' mirrors stop at once instead
of following their diodes down; minimum size} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 100 0 0 {name=Moff_tail
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 70 0 1 {name=p97 lab=itail}
C {lab_pin.sym} 260 100 0 0 {name=p98 lab=en_bar}
C {lab_pin.sym} 300 130 0 1 {name=p99 lab=vss}
C {lab_pin.sym} 300 100 0 1 {name=p100 lab=vss}
T {as Moff_tail} 720 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=Moff_det
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 70 0 1 {name=p101 lab=idet}
C {lab_pin.sym} 620 100 0 0 {name=p102 lab=en_bar}
C {lab_pin.sym} 660 130 0 1 {name=p103 lab=vss}
C {lab_pin.sym} 660 100 0 1 {name=p104 lab=vss}
T {as Moff_tail} 1080 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=Moff_inj
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 1 {name=p105 lab=iinj}
C {lab_pin.sym} 980 100 0 0 {name=p106 lab=en_bar}
C {lab_pin.sym} 1020 130 0 1 {name=p107 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=p108 lab=vss}
T {as Moff_tail} 1440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=Moff_bb1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 70 0 1 {name=p109 lab=ib1}
C {lab_pin.sym} 1340 100 0 0 {name=p110 lab=en_bar}
C {lab_pin.sym} 1380 130 0 1 {name=p111 lab=vss}
C {lab_pin.sym} 1380 100 0 1 {name=p112 lab=vss}
T {as Moff_tail} 1800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 100 0 0 {name=Moff_bb2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 70 0 1 {name=p113 lab=ib2}
C {lab_pin.sym} 1700 100 0 0 {name=p114 lab=en_bar}
C {lab_pin.sym} 1740 130 0 1 {name=p115 lab=vss}
C {lab_pin.sym} 1740 100 0 1 {name=p116 lab=vss}
T {holds ib1 at vss through the kick as well.
det_out falls by about 0.2 V then, and the
first coupling MIM and the settle switch
would drag ib1 below ground, which put
1.32 V across Mbb1 at ff_hot. 4 um takes
the MIM's 0.13 mA within about 30 mV} 1440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 260 0 0 {name=Mkick_bb1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 230 0 1 {name=p117 lab=ib1}
C {lab_pin.sym} 1340 260 0 0 {name=p118 lab=kick}
C {lab_pin.sym} 1380 290 0 1 {name=p119 lab=vss}
C {lab_pin.sym} 1380 260 0 1 {name=p120 lab=vss}
T {as Mkick_bb1, for ib2} 1800 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 260 0 0 {name=Mkick_bb2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 230 0 1 {name=p121 lab=ib2}
C {lab_pin.sym} 1700 260 0 0 {name=p122 lab=kick}
C {lab_pin.sym} 1740 290 0 1 {name=p123 lab=vss}
C {lab_pin.sym} 1740 260 0 1 {name=p124 lab=vss}
