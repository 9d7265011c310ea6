v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -200 -280 200 -280 {}
L 4 200 -280 200 280 {}
L 4 200 280 -200 280 {}
L 4 -200 280 -200 -280 {}
L 4 -40 -300 -40 -280 {}
L 4 40 -300 40 -280 {}
L 4 0 280 0 300 {}
L 4 -220 -200 -200 -200 {}
L 4 -220 -160 -200 -160 {}
L 4 -220 -100 -200 -100 {}
L 4 -220 -60 -200 -60 {}
L 4 -220 0 -200 0 {}
L 4 -220 40 -200 40 {}
L 4 -220 80 -200 80 {}
L 4 -220 120 -200 120 {}
L 4 -220 180 -200 180 {}
L 4 -220 220 -200 220 {}
L 4 200 -200 220 -200 {}
L 4 200 -60 220 -60 {}
L 4 200 -20 220 -20 {}
L 4 200 20 220 20 {}
L 4 200 60 220 60 {}
L 4 200 100 220 100 {}
L 4 200 140 220 140 {}
B 5 -42.5 -302.5 -37.5 -297.5 {name=AVDD dir=inout}
B 5 37.5 -302.5 42.5 -297.5 {name=DVDD dir=inout}
B 5 -2.5 297.5 2.5 302.5 {name=VSS dir=inout}
B 5 -222.5 -102.5 -217.5 -97.5 {name=VBN dir=in}
B 5 -222.5 -62.5 -217.5 -57.5 {name=VCP dir=in}
B 5 -222.5 -202.5 -217.5 -197.5 {name=SIG dir=in}
B 5 -222.5 -162.5 -217.5 -157.5 {name=VTH dir=in}
B 5 -222.5 -2.5 -217.5 2.5 {name=PHI2 dir=in}
B 5 -222.5 37.5 -217.5 42.5 {name=PHI2B dir=in}
B 5 -222.5 77.5 -217.5 82.5 {name=PHI3 dir=in}
B 5 -222.5 117.5 -217.5 122.5 {name=PHI3B dir=in}
B 5 217.5 -62.5 222.5 -57.5 {name=AZ1 dir=in}
B 5 217.5 -22.5 222.5 -17.5 {name=AZ1B dir=in}
B 5 217.5 17.5 222.5 22.5 {name=AZ1OB dir=in}
B 5 217.5 57.5 222.5 62.5 {name=AZ2 dir=in}
B 5 217.5 97.5 222.5 102.5 {name=AZ2B dir=in}
B 5 217.5 137.5 222.5 142.5 {name=SHUNT dir=in}
B 5 -222.5 177.5 -217.5 182.5 {name=BLANKB dir=in}
B 5 -222.5 217.5 -217.5 222.5 {name=CLRB dir=in}
B 5 217.5 -202.5 222.5 -197.5 {name=Q dir=out}
T {AVDD} -40 -275 0 0 0.2 0.2 {hcenter=true}
T {DVDD} 40 -275 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 260 0 0 0.2 0.2 {hcenter=true}
T {SIG} -195 -207 0 0 0.2 0.2 {}
T {VTH} -195 -167 0 0 0.2 0.2 {}
T {VBN} -195 -107 0 0 0.2 0.2 {}
T {VCP} -195 -67 0 0 0.2 0.2 {}
T {PHI2} -195 -7 0 0 0.2 0.2 {}
T {PHI2B} -195 33 0 0 0.2 0.2 {}
T {PHI3} -195 73 0 0 0.2 0.2 {}
T {PHI3B} -195 113 0 0 0.2 0.2 {}
T {BLANKB} -195 173 0 0 0.2 0.2 {}
T {CLRB} -195 213 0 0 0.2 0.2 {}
T {Q} 195 -207 0 1 0.2 0.2 {}
T {AZ1} 195 -67 0 1 0.2 0.2 {}
T {AZ1B} 195 -27 0 1 0.2 0.2 {}
T {AZ1OB} 195 13 0 1 0.2 0.2 {}
T {AZ2} 195 53 0 1 0.2 0.2 {}
T {AZ2B} 195 93 0 1 0.2 0.2 {}
T {SHUNT} 195 133 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 205 -300 0 0 0.2 0.2 {}
