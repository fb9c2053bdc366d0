v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -60 60 -60 80 {}
L 4 -20 60 -20 80 {}
L 4 -60 -80 -60 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 60 -80 60 -60 {}
L 4 40 60 40 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=taila dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=tailb dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=d1a dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=d1b dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=d2a dir=inout}
B 5 57.5 -82.5 62.5 -77.5 {name=d2b dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {inp} -75 -26 0 0 0.15 0.15 {}
T {inn} -75 14 0 0 0.15 0.15 {}
T {taila} -60 45 0 0 0.15 0.15 {hcenter=true}
T {tailb} -20 45 0 0 0.15 0.15 {hcenter=true}
T {vss} 40 45 0 0 0.15 0.15 {hcenter=true}
T {d1a} -60 -55 0 0 0.15 0.15 {hcenter=true}
T {d1b} -20 -55 0 0 0.15 0.15 {hcenter=true}
T {d2a} 20 -55 0 0 0.15 0.15 {hcenter=true}
T {d2b} 60 -55 0 0 0.15 0.15 {hcenter=true}
