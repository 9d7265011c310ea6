v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 0 -100 0 {}
L 4 100 0 120 0 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=G dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=Y dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=VBN dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VCP dir=in}
T {AVDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 63 0 0 0.2 0.2 {hcenter=true}
T {G} -95 -7 0 0 0.2 0.2 {}
T {Y} 95 -7 0 1 0.2 0.2 {}
T {VBN} -95 33 0 0 0.2 0.2 {}
T {VCP} -95 -47 0 0 0.2 0.2 {}
T {@symname} 0 -25 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
