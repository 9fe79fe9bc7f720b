v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Baseband amplifier} 0 -1420 0 0 0.5 0.5 {}
C {ipin.sym} 0 -1360 0 0 {name=p1 lab=in}
C {opin.sym} 0 -1330 0 0 {name=p2 lab=out}
C {ipin.sym} 0 -1300 0 0 {name=p3 lab=idet}
C {ipin.sym} 0 -1270 0 0 {name=p4 lab=ib1}
C {ipin.sym} 0 -1240 0 0 {name=p5 lab=ib2}
C {ipin.sym} 0 -1210 0 0 {name=p6 lab=settle}
C {ipin.sym} 0 -1180 0 0 {name=p7 lab=en}
C {iopin.sym} 0 -1150 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 -1120 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1300 0 0 {name=Msettle_nand_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -1330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 900 -1300 0 0 {name=l2 lab=settle}
C {lab_pin.sym} 940 -1270 0 1 {name=l3 lab=settle_bar}
C {lab_pin.sym} 940 -1300 0 1 {name=l4 lab=vdd}
T {NAND of settle and the delayed en,
minimum size: the settle switches stay
open while en is low, so they do not
tie the first gates to ib1 against Moff1} 1000 -1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1190 0 0 {name=Msettle_nand_enable_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -1220 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 900 -1190 0 0 {name=l6 lab=en_delayed}
C {lab_pin.sym} 940 -1160 0 1 {name=l7 lab=settle_bar}
C {lab_pin.sym} 940 -1190 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -1080 0 0 {name=Msettle_nand_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -1110 0 1 {name=l9 lab=settle_bar}
C {lab_pin.sym} 900 -1080 0 0 {name=l10 lab=settle}
C {lab_pin.sym} 940 -1050 0 1 {name=l11 lab=settle_mid}
C {lab_pin.sym} 940 -1080 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -970 0 0 {name=Msettle_nand_enable_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -1000 0 1 {name=l13 lab=settle_mid}
C {lab_pin.sym} 900 -970 0 0 {name=l14 lab=en_delayed}
C {lab_pin.sym} 940 -940 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 940 -970 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -1300 0 0 {name=Mdelayed_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3120 -1330 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 3080 -1300 0 0 {name=l140 lab=en_delayed}
C {lab_pin.sym} 3120 -1270 0 1 {name=l141 lab=en_delayed_bar}
C {lab_pin.sym} 3120 -1300 0 1 {name=l142 lab=vdd}
T {inverts en_delayed,
minimum size} 3180 -1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -1190 0 0 {name=Mdelayed_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3120 -1220 0 1 {name=l143 lab=en_delayed_bar}
C {lab_pin.sym} 3080 -1190 0 0 {name=l144 lab=en_delayed}
C {lab_pin.sym} 3120 -1160 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 3120 -1190 0 1 {name=l146 lab=vss}
T {minimum size} 3180 -1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 -1300 0 0 {name=Mkick_replica
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3480 -1330 0 1 {name=l147 lab=replica}
C {lab_pin.sym} 3440 -1300 0 0 {name=l148 lab=en}
C {lab_pin.sym} 3480 -1270 0 1 {name=l149 lab=kick_mid}
C {lab_pin.sym} 3480 -1300 0 1 {name=l150 lab=vss}
T {pull the replica down from en rising
until en_delayed, as the bias pulls
det_out down, so that both settle from
under their levels as followers. Left
above, the replica fell on its 4 uA tail
and took about 1 us at ss_cold} 3540 -1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 -1190 0 0 {name=Mkick_replica_delayed
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3480 -1220 0 1 {name=l151 lab=kick_mid}
C {lab_pin.sym} 3440 -1190 0 0 {name=l152 lab=en_delayed_bar}
C {lab_pin.sym} 3480 -1160 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 3480 -1190 0 1 {name=l154 lab=vss}
T {as Mkick_replica} 3540 -1230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2500 -1300 0 0 {name=Rdelay
w=0.5e-6
l=74e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2500 -1330 0 1 {name=l17 lab=en}
C {lab_pin.sym} 2500 -1270 0 1 {name=l18 lab=en_delayed}
T {about 200 kohm; with Cdelay, en reaches
the settle switches about 80 ns late at
tt, after the one-shot that holds ib1
at vss (15 to 50 ns). Closed during it,
the switches drained both first gates
and their MIMs took 2 us to recharge} 2580 -1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -1100 0 0 {name=Cdelay
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2500 -1130 0 1 {name=l19 lab=en_delayed}
C {lab_pin.sym} 2500 -1070 0 1 {name=l20 lab=vss}
T {0.6 pF, bottom plate on vss} 2580 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -1300 0 0 {name=Msettle_on_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2160 -1330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2120 -1300 0 0 {name=l22 lab=settle_bar}
C {lab_pin.sym} 2160 -1270 0 1 {name=l23 lab=settle_on}
C {lab_pin.sym} 2160 -1300 0 1 {name=l24 lab=vdd}
T {drives the NMOS halves of the
settle switches, minimum size} 2220 -1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -1190 0 0 {name=Msettle_on_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2160 -1220 0 1 {name=l25 lab=settle_on}
C {lab_pin.sym} 2120 -1190 0 0 {name=l26 lab=settle_bar}
C {lab_pin.sym} 2160 -1160 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2160 -1190 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1300 0 0 {name=Moff1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -1330 0 1 {name=l29 lab=in}
C {lab_pin.sym} 1280 -1300 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1320 -1270 0 1 {name=l31 lab=gate1}
C {lab_pin.sym} 1320 -1300 0 1 {name=l32 lab=vdd}
T {hold each first gate at its input while
en is low, so its coupling MIM holds no
voltage at en rising or falling. Held at
vdd instead, the gate pushed det_out to
1.38 V at ff_hot when en fell, with the
detector's tail off. The first stage's
tail is off with ib1, so the raised
gates draw no current} 1380 -1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1190 0 0 {name=Moff1_replica
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -1220 0 1 {name=l33 lab=replica}
C {lab_pin.sym} 1280 -1190 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1320 -1160 0 1 {name=l35 lab=gate1_replica}
C {lab_pin.sym} 1320 -1190 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -1300 0 0 {name=Moff2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1760 -1330 0 1 {name=l37 lab=load1}
C {lab_pin.sym} 1720 -1300 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1760 -1270 0 1 {name=l39 lab=gate2}
C {lab_pin.sym} 1760 -1300 0 1 {name=l40 lab=vdd}
T {holds gate2 at load1 while en is low;
PMOS, since both sit near vdd} 1820 -1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -1190 0 0 {name=Mrelease1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1760 -1220 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1720 -1190 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1760 -1160 0 1 {name=l43 lab=load1}
C {lab_pin.sym} 1760 -1190 0 1 {name=l44 lab=vdd}
T {pulls load1 to vdd with en low, so
the load mirror and Mstage2 are off} 1820 -1230 0 0 0.2 0.2 {}
T {Replica detector: the drawn detector's pair and tail with its gates at the tank's DC, so that it
follows vdd as det_out does. Its tail mirrors idet, the detector's own tail diode, so the noise
of the shared bias chain reaches both and cancels in the first stage} 0 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -560 0 0 {name=Mreplica_plus
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -590 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 180 -560 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 220 -530 0 1 {name=l47 lab=replica}
C {lab_pin.sym} 220 -560 0 1 {name=l48 lab=vss}
T {as Mplus, gate on vdd} 280 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -560 0 0 {name=Mreplica_minus
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -590 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 540 -560 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 580 -530 0 1 {name=l51 lab=replica}
C {lab_pin.sym} 580 -560 0 1 {name=l52 lab=vss}
T {as Mminus} 640 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -560 0 0 {name=Mreplica_tail
l=2u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -590 0 1 {name=l53 lab=replica}
C {lab_pin.sym} 900 -560 0 0 {name=l54 lab=idet}
C {lab_pin.sym} 940 -530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 940 -560 0 1 {name=l56 lab=vss}
T {as Mtail, 4 uA from idet} 1000 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -560 0 0 {name=Creplica
model=cap_cmim
w=29e-6
l=29e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 1300 -590 0 1 {name=l57 lab=replica}
C {lab_pin.sym} 1300 -530 0 1 {name=l58 lab=vss}
T {as Cfilter, 5 pF in four 29 um
units, bottom plate on vss} 1380 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=Mlevel1
l=2u
w=64u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l59 lab=ib1}
C {lab_pin.sym} 180 -300 0 0 {name=l60 lab=ib1}
C {lab_pin.sym} 220 -270 0 1 {name=l61 lab=level_bias}
C {lab_pin.sym} 220 -300 0 1 {name=l62 lab=vss}
T {at the input pair's current density, so
ib1 sits one pair Vgs over level_bias,
and the tail's drain at its own Vgs} 280 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=Mlevel2
l=2u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -330 0 1 {name=l63 lab=ib2}
C {lab_pin.sym} 540 -300 0 0 {name=l64 lab=ib2}
C {lab_pin.sym} 580 -270 0 1 {name=l65 lab=tail_bias}
C {lab_pin.sym} 580 -300 0 1 {name=l66 lab=vss}
T {as Mlevel1 for ib2, which alone
feeds the tail diode} 640 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -300 0 0 {name=Mdiode1
l=8u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -330 0 1 {name=l67 lab=tail_bias}
C {lab_pin.sym} 900 -300 0 0 {name=l68 lab=tail_bias}
C {lab_pin.sym} 940 -270 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 940 -300 0 1 {name=l70 lab=vss}
T {2 uA diode from ib2; long and
narrow, so the tail's Vgs, and so its
drain, stays over its saturation
voltage at ff_hot} 1000 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=Mstage1
l=8u
w=6u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -330 0 1 {name=l71 lab=source1}
C {lab_pin.sym} 1280 -300 0 0 {name=l72 lab=tail_bias}
C {lab_pin.sym} 1320 -270 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1320 -300 0 1 {name=l74 lab=vss}
T {first stage tail, 12 uA, six units
of Mdiode1. With the
3 uA second stage and the 4 uA replica
the baseband draws 19 uA at tt} 1380 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -300 0 0 {name=Mdiode_level
l=8u
w=6u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2040 -330 0 1 {name=l135 lab=level_bias}
C {lab_pin.sym} 2000 -300 0 0 {name=l136 lab=level_bias}
C {lab_pin.sym} 2040 -270 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2040 -300 0 1 {name=l138 lab=vss}
T {ib1's 4 uA diode, two units of Mdiode1.
It is kept apart from the tail's diode
because the settle switches draw the
first gates' charge through ib1, which
moved the first stage's current until
settle fell} 2100 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 0 {name=Minput
l=2u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 1 {name=l75 lab=drain1}
C {lab_pin.sym} 180 -40 0 0 {name=l76 lab=gate1}
C {lab_pin.sym} 220 -10 0 1 {name=l77 lab=source1}
C {lab_pin.sym} 220 -40 0 1 {name=l78 lab=vss}
T {6 uA at gm/Id 25, weak inversion.
2 um long, as the load mirror, for
flicker noise: at 1 um the first stage
cost 0.9 dB of sensitivity} 280 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -40 0 0 {name=Minput_replica
l=2u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -70 0 1 {name=l79 lab=load1}
C {lab_pin.sym} 540 -40 0 0 {name=l80 lab=gate1_replica}
C {lab_pin.sym} 580 -10 0 1 {name=l81 lab=source1}
C {lab_pin.sym} 580 -40 0 1 {name=l82 lab=vss}
T {as Minput, driven from the replica} 640 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -40 0 0 {name=Mload1
l=2u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -70 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 900 -40 0 0 {name=l84 lab=load1}
C {lab_pin.sym} 940 -10 0 1 {name=l85 lab=load1}
C {lab_pin.sym} 940 -40 0 1 {name=l86 lab=vdd}
T {load diode: load1 sits one PMOS Vsg
under vdd, the reference of the
second stage. Weak inversion, so
drain1 stays 0.12 V over source1
at ss_cold} 1000 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -40 0 0 {name=Mmirror1
l=2u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -70 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1280 -40 0 0 {name=l88 lab=load1}
C {lab_pin.sym} 1320 -10 0 1 {name=l89 lab=drain1}
C {lab_pin.sym} 1320 -40 0 1 {name=l90 lab=vdd}
T {returns the replica side's current,
so a change of the tail current
moves drain1 as little as load1} 1380 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 -40 0 0 {name=Rbridge1
w=1e-6
l=700e-6
model=rppd
body=vdd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1660 -70 0 1 {name=l91 lab=drain1}
C {lab_pin.sym} 1660 -10 0 1 {name=l92 lab=load1}
T {about 180 kohm, sets the first stage's
gain without taking headroom, since it
carries no DC current. Over an n-well
on vdd, the rail its ends follow} 1740 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 220 0 0 {name=Ccouple1
model=cap_cmim
w=81.5e-6
l=81.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 190 0 1 {name=l93 lab=gate1}
C {lab_pin.sym} 200 250 0 1 {name=l94 lab=in}
T {10 pF; bottom plate on in} 280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 220 0 0 {name=Ccouple1_replica
model=cap_cmim
w=81.5e-6
l=81.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 560 190 0 1 {name=l95 lab=gate1_replica}
C {lab_pin.sym} 560 250 0 1 {name=l96 lab=replica}
T {matches Ccouple1, so the
supply's common mode cancels
near the coupling corner too;
bottom plate on the replica} 640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 920 220 0 0 {name=Rbias1
w=0.5e-6
l=50e-6
model=rhigh
body=vss
spiceprefix=X
b=300
m=1
}
C {lab_pin.sym} 920 190 0 1 {name=l97 lab=ib1}
C {lab_pin.sym} 920 250 0 1 {name=l98 lab=gate1}
T {about 40 Mohm, corner near 0.4 kHz,
so the signal gain at 1 kHz stays
well over that of the supply, and
the two kT/C noises fall mostly
under 1 kHz} 1000 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 220 0 0 {name=Rbias1_replica
w=0.5e-6
l=50e-6
model=rhigh
body=vss
spiceprefix=X
b=300
m=1
}
C {lab_pin.sym} 1300 190 0 1 {name=l99 lab=ib1}
C {lab_pin.sym} 1300 250 0 1 {name=l100 lab=gate1_replica}
T {matches Rbias1} 1380 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 220 0 0 {name=Msettle1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 190 0 1 {name=l101 lab=ib1}
C {lab_pin.sym} 1640 220 0 0 {name=l102 lab=settle_on}
C {lab_pin.sym} 1680 250 0 1 {name=l103 lab=gate1}
C {lab_pin.sym} 1680 220 0 1 {name=l104 lab=vss}
T {short Rbias1 while settle is high;
both halves, since gate1 sits near
mid-supply. 1 um, so the one-shot that
holds ib1 at vss barely drains the gate} 1740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 220 0 0 {name=Msettle1_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2040 190 0 1 {name=l105 lab=gate1}
C {lab_pin.sym} 2000 220 0 0 {name=l106 lab=settle_bar}
C {lab_pin.sym} 2040 250 0 1 {name=l107 lab=ib1}
C {lab_pin.sym} 2040 220 0 1 {name=l108 lab=vdd}
T {1 um, well on vdd: the first gates
come within 0.1 mV of each other by
the end of a 3.125 us settle at
ss_cold with the tank running} 2100 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 220 0 0 {name=Msettle1_replica
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2400 190 0 1 {name=l109 lab=ib1}
C {lab_pin.sym} 2360 220 0 0 {name=l110 lab=settle_on}
C {lab_pin.sym} 2400 250 0 1 {name=l111 lab=gate1_replica}
C {lab_pin.sym} 2400 220 0 1 {name=l112 lab=vss}
T {as Msettle1; the two switches'
kicks are common mode} 2460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 220 0 0 {name=Msettle1_replica_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2760 190 0 1 {name=l113 lab=gate1_replica}
C {lab_pin.sym} 2720 220 0 0 {name=l114 lab=settle_bar}
C {lab_pin.sym} 2760 250 0 1 {name=l115 lab=ib1}
C {lab_pin.sym} 2760 220 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=Mstage2
l=2u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 450 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 180 480 0 0 {name=l118 lab=gate2}
C {lab_pin.sym} 220 510 0 1 {name=l119 lab=out}
C {lab_pin.sym} 220 480 0 1 {name=l120 lab=vdd}
T {half of Mload1, which it mirrors
at DC: 3 uA, source on vdd, load
on vss} 280 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 480 0 0 {name=Rload2
w=1e-6
l=700e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 450 0 1 {name=l121 lab=out}
C {lab_pin.sym} 560 510 0 1 {name=l122 lab=vss}
T {about 180 kohm, out near 0.52 V at tt} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 920 480 0 0 {name=Rbias2
w=0.5e-6
l=125e-6
model=rhigh
body=vdd
spiceprefix=X
b=143
m=1
}
C {lab_pin.sym} 920 450 0 1 {name=l123 lab=load1}
C {lab_pin.sym} 920 510 0 1 {name=l124 lab=gate2}
T {about 48 Mohm, corner near 1.6 kHz.
Over an n-well on vdd: over the
substrate its plate capacitance
pulled gate2 away from vdd} 1000 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 480 0 0 {name=Ccouple2
model=cap_cmim
w=36.4e-6
l=36.4e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 450 0 1 {name=l125 lab=gate2}
C {lab_pin.sym} 1300 510 0 1 {name=l126 lab=drain1}
T {2 pF; bottom plate on drain1} 1380 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 480 0 0 {name=Msettle2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 450 0 1 {name=l127 lab=load1}
C {lab_pin.sym} 1640 480 0 0 {name=l128 lab=settle_bar}
C {lab_pin.sym} 1680 510 0 1 {name=l129 lab=gate2}
C {lab_pin.sym} 1680 480 0 1 {name=l130 lab=load1}
T {short Rbias2 while settle is high.
Well on load1 and 4 um: with its well
on vdd, the body effect left the 2 um
switch so weak at ss_cold that gate2
stood 35 mV from load1 when a 3.125 us
settle fell, against 1.2 mV now} 1740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 480 0 0 {name=Msettle2_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2040 450 0 1 {name=l131 lab=gate2}
C {lab_pin.sym} 2000 480 0 0 {name=l132 lab=settle_on}
C {lab_pin.sym} 2040 510 0 1 {name=l133 lab=load1}
C {lab_pin.sym} 2040 480 0 1 {name=l134 lab=vss}
