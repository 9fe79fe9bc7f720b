v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Oscillator and detector} 0 -760 0 0 0.5 0.5 {}
C {iopin.sym} 0 -700 0 0 {name=p1 lab=outp}
C {iopin.sym} 0 -670 0 0 {name=p2 lab=outn}
C {ipin.sym} 0 -640 0 0 {name=p3 lab=vtune}
C {ipin.sym} 0 -610 0 0 {name=p4 lab=bank3}
C {ipin.sym} 0 -580 0 0 {name=p5 lab=bank2}
C {ipin.sym} 0 -550 0 0 {name=p6 lab=bank1}
C {ipin.sym} 0 -520 0 0 {name=p7 lab=bank0}
C {ipin.sym} 0 -490 0 0 {name=p8 lab=itail}
C {ipin.sym} 0 -460 0 0 {name=p9 lab=idet}
C {opin.sym} 0 -430 0 0 {name=p10 lab=det_out}
C {iopin.sym} 0 -400 0 0 {name=p11 lab=vdd}
C {iopin.sym} 0 -370 0 0 {name=p12 lab=vss}
C {osc.sym} 300 -300 0 0 {name=x_osc}
C {lab_pin.sym} 220 -300 0 0 {name=l13 lab=vtune}
C {lab_pin.sym} 220 -280 0 0 {name=l14 lab=bank3}
C {lab_pin.sym} 220 -260 0 0 {name=l15 lab=bank2}
C {lab_pin.sym} 220 -240 0 0 {name=l16 lab=bank1}
C {lab_pin.sym} 220 -220 0 0 {name=l17 lab=bank0}
C {lab_pin.sym} 220 -200 0 0 {name=l18 lab=itail}
C {lab_pin.sym} 380 -300 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 380 -280 0 1 {name=l20 lab=outn}
C {lab_pin.sym} 380 -260 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -240 0 1 {name=l22 lab=vss}
C {det.sym} 700 -300 0 0 {name=x_det}
C {lab_pin.sym} 620 -300 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 620 -280 0 0 {name=l24 lab=outn}
C {lab_pin.sym} 620 -260 0 0 {name=l25 lab=idet}
C {lab_pin.sym} 780 -300 0 1 {name=l26 lab=det_out}
C {lab_pin.sym} 780 -280 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 780 -260 0 1 {name=l28 lab=vss}
