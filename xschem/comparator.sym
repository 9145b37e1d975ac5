v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -20 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vtail dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vref dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=cal_on dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=zero dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=strobe dir=in}
B 5 97.5 37.5 102.5 42.5 {name=decision dir=out}
L 7 100 0 80 0 {}
T {vdd} 75 -5 0 1 0.15 0.15 {}
L 7 100 20 80 20 {}
T {vss} 75 15 0 1 0.15 0.15 {}
L 7 -100 0 -80 0 {}
T {inp} -75 -5 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
T {inn} -75 15 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
T {vtail} -75 35 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
T {vref} -75 55 0 0 0.15 0.15 {}
L 7 -100 80 -80 80 {}
T {cal_on} -75 75 0 0 0.15 0.15 {}
L 7 -100 100 -80 100 {}
T {zero} -75 95 0 0 0.15 0.15 {}
L 7 -100 120 -80 120 {}
T {strobe} -75 115 0 0 0.15 0.15 {}
L 7 100 40 80 40 {}
T {decision} 75 35 0 1 0.15 0.15 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 145 0 0 0.2 0.2 {}
