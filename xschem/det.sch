v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Envelope detector} 0 -560 0 0 0.5 0.5 {}
T {2 uA at gm/Id 24, weak inversion;
small gate load on the tank} 120 -470 0 0 0.2 0.2 {}
T {matches Mplus} 390 -440 0 0 0.2 0.2 {}
T {mirror unit, 2 uA; long channel
for output resistance at low headroom} 120 -150 0 0 0.2 0.2 {}
T {2 units, 4 uA tail} 390 -270 0 0 0.2 0.2 {}
T {5 pF in four 29 um units, the largest that
the layout generator draws; pole gm/(2 pi Cf)
near 3.8 MHz; bottom plate on vss} 540 -280 0 0 0.2 0.2 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=outp}
C {ipin.sym} 0 -370 0 0 {name=p2 lab=outn}
C {opin.sym} 0 -340 0 0 {name=p3 lab=det_out}
C {ipin.sym} 0 -310 0 0 {name=p4 lab=idet}
C {iopin.sym} 0 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -250 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -380 0 0 {name=Mplus
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -410 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} 180 -380 0 0 {name=p8 lab=outp}
C {lab_pin.sym} 220 -350 0 1 {name=p9 lab=det_out}
C {lab_pin.sym} 220 -380 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -380 0 0 {name=Mminus
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -410 0 1 {name=p11 lab=vdd}
C {lab_pin.sym} 340 -380 0 0 {name=p12 lab=outn}
C {lab_pin.sym} 380 -350 0 1 {name=p13 lab=det_out}
C {lab_pin.sym} 380 -380 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -220 0 0 {name=Mdiode
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -250 0 1 {name=p15 lab=idet}
C {lab_pin.sym} 180 -220 0 0 {name=p16 lab=idet}
C {lab_pin.sym} 220 -190 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 220 -220 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -220 0 0 {name=Mtail
l=2u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -250 0 1 {name=p19 lab=det_out}
C {lab_pin.sym} 340 -220 0 0 {name=p20 lab=idet}
C {lab_pin.sym} 380 -190 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 380 -220 0 1 {name=p22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 -220 0 0 {name=Cfilter
model=cap_cmim
w=29e-6
l=29e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 520 -250 0 1 {name=p23 lab=det_out}
C {lab_pin.sym} 520 -190 0 1 {name=p24 lab=vss}
