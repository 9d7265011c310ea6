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
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=BLANKB dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CLRB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=DVDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {DVDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 63 0 0 0.2 0.2 {hcenter=true}
T {IN} -75 -47 0 0 0.2 0.2 {}
T {BLANKB} -75 -7 0 0 0.2 0.2 {}
T {CLRB} -75 33 0 0 0.2 0.2 {}
T {Q} 75 -7 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
