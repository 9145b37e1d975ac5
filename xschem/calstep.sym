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
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=cal_on dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=plate_on dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=plate_dir dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vocm dir=in}
B 5 97.5 37.5 102.5 42.5 {name=calp dir=out}
B 5 97.5 57.5 102.5 62.5 {name=caln dir=out}
B 5 97.5 77.5 102.5 82.5 {name=vref dir=out}
L 7 100 0 80 0 {}
T {vdd} 75 -5 0 1 0.15 0.15 {}
L 7 100 20 80 20 {}
T {vss} 75 15 0 1 0.15 0.15 {}
L 7 -100 0 -80 0 {}
T {cal_on} -75 -5 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
T {plate_on} -75 15 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
T {plate_dir} -75 35 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
T {vocm} -75 55 0 0 0.15 0.15 {}
L 7 100 40 80 40 {}
T {calp} 75 35 0 1 0.15 0.15 {}
L 7 100 60 80 60 {}
T {caln} 75 55 0 1 0.15 0.15 {}
L 7 100 80 80 80 {}
T {vref} 75 75 0 1 0.15 0.15 {}
T {@symname} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 105 0 0 0.2 0.2 {}
