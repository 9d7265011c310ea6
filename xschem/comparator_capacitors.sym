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
L 4 -120 -40 -100 -40 {}
L 4 100 -40 120 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 40 120 40 {}
L 4 0 80 0 100 {}
L 4 -10 -55 -10 -25 {}
L 4 10 -55 10 -25 {}
L 4 -100 -40 -10 -40 {}
L 4 10 -40 100 -40 {}
L 4 -10 25 -10 55 {}
L 4 10 25 10 55 {}
L 4 -100 40 -10 40 {}
L 4 10 40 100 40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=G1 dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=PLATE dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=G2 dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=Y1 dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {PLATE} -95 -57 0 0 0.2 0.2 {}
T {G1} 95 -57 0 1 0.2 0.2 {}
T {Y1} -95 23 0 0 0.2 0.2 {}
T {G2} 95 23 0 1 0.2 0.2 {}
T {Cs} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {Cc} 0 5 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 63 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -115 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
