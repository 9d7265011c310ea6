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
L 4 80 -40 100 -40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VCP dir=in}
T {AVDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 58 0 0 0.2 0.2 {hcenter=true}
T {IN} -75 -47 0 0 0.2 0.2 {}
T {VBN} -75 -7 0 0 0.2 0.2 {}
T {VCP} -75 33 0 0 0.2 0.2 {}
T {OUT} 75 -47 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
