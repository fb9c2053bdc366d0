v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=in}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {inp} -75 -46 0 0 0.15 0.15 {}
T {inn} -75 -6 0 0 0.15 0.15 {}
T {iref} -75 34 0 0 0.15 0.15 {}
T {outp} 75 -26 0 1 0.15 0.15 {}
T {outn} 75 14 0 1 0.15 0.15 {}
T {vdd} 0 -75 0 0 0.15 0.15 {hcenter=true}
T {vss} 0 65 0 0 0.15 0.15 {hcenter=true}
