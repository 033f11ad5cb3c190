v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -130 20 -130 {}
L 4 20 -130 20 130 {}
L 4 20 130 -20 130 {}
L 4 -20 130 -20 -130 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=rf_p dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=rf_n dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=match dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=vss dir=inout}
T {rf_p} 5 -125 0 0 0.15 0.15 {}
T {rf_n} 5 110 0 0 0.15 0.15 {}
T {match} -60 -15 0 0 0.15 0.15 {}
T {vss} 25 -15 0 0 0.15 0.15 {}
T {@symname} 10 -60 1 0 0.2 0.2 {}
T {@name} 25 -100 0 0 0.2 0.2 {}
