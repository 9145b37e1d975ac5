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
L 4 80 -20 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -20 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vtail dir=in}
B 5 97.5 37.5 102.5 42.5 {name=vfeed dir=out}
L 7 100 0 80 0 {}
T {vdd} 75 -5 0 1 0.15 0.15 {}
L 7 100 20 80 20 {}
T {vss} 75 15 0 1 0.15 0.15 {}
L 7 -100 0 -80 0 {}
T {vtail} -75 -5 0 0 0.15 0.15 {}
L 7 100 40 80 40 {}
T {vfeed} 75 35 0 1 0.15 0.15 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 65 0 0 0.2 0.2 {}
