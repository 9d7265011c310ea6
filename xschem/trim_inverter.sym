v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 30 0 {}
L 4 -40 40 30 0 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -40 0 -22.5 {}
L 4 0 22.5 0 40 {}
A 4 35 0 5 180 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=DVDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {DVDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 42 0 0 0.15 0.15 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
