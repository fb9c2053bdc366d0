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
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inp dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=tail dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=d1a dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=d1b dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=d2a dir=inout}
B 5 57.5 -82.5 62.5 -77.5 {name=d2b dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
