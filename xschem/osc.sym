v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 77.5 -2.5 82.5 2.5 {name=outp dir=inout}
L 4 60 0 80 0 {}
T {outp} 55 -5 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=inout}
L 4 60 20 80 20 {}
T {outn} 55 15 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vtune dir=in}
L 4 -80 0 -60 0 {}
T {vtune} -55 -5 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=bank3 dir=in}
L 4 -80 20 -60 20 {}
T {bank3} -55 15 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bank2 dir=in}
L 4 -80 40 -60 40 {}
T {bank2} -55 35 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=bank1 dir=in}
L 4 -80 60 -60 60 {}
T {bank1} -55 55 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=bank0 dir=in}
L 4 -80 80 -60 80 {}
T {bank0} -55 75 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=itail dir=in}
L 4 -80 100 -60 100 {}
T {itail} -55 95 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
L 4 60 40 80 40 {}
T {vdd} 55 35 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 60 60 80 60 {}
T {vss} 55 55 0 1 0.2 0.2 {}
T {@symname} 0 125 0 0 0.2 0.2 {}
T {@name} -60 -35 0 0 0.2 0.2 {}
