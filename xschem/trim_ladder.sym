v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -280 140 -280 {}
L 4 140 -280 140 200 {}
L 4 140 200 -140 200 {}
L 4 -140 200 -140 -280 {}
L 4 -40 -300 -40 -280 {}
L 4 40 -300 40 -280 {}
L 4 0 220 0 200 {}
L 4 -160 -240 -140 -240 {}
L 4 -160 -200 -140 -200 {}
L 4 -160 -120 -140 -120 {}
L 4 -160 -100 -140 -100 {}
L 4 -160 -80 -140 -80 {}
L 4 -160 -60 -140 -60 {}
L 4 -160 -40 -140 -40 {}
L 4 -160 60 -140 60 {}
L 4 -160 80 -140 80 {}
L 4 -160 100 -140 100 {}
L 4 -160 120 -140 120 {}
L 4 -160 140 -140 140 {}
L 4 160 -120 140 -120 {}
L 4 160 120 140 120 {}
B 5 -42.5 -302.5 -37.5 -297.5 {name=AVDD dir=inout}
B 5 37.5 -302.5 42.5 -297.5 {name=DVDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
B 5 -162.5 -242.5 -157.5 -237.5 {name=VBN dir=in}
B 5 -162.5 -202.5 -157.5 -197.5 {name=VCP dir=in}
B 5 -162.5 -122.5 -157.5 -117.5 {name=TRIMP0 dir=in}
B 5 -162.5 -102.5 -157.5 -97.5 {name=TRIMP1 dir=in}
B 5 -162.5 -82.5 -157.5 -77.5 {name=TRIMP2 dir=in}
B 5 -162.5 -62.5 -157.5 -57.5 {name=TRIMP3 dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=TRIMP4 dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=TRIMN0 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=TRIMN1 dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=TRIMN2 dir=in}
B 5 -162.5 117.5 -157.5 122.5 {name=TRIMN3 dir=in}
B 5 -162.5 137.5 -157.5 142.5 {name=TRIMN4 dir=in}
B 5 157.5 -122.5 162.5 -117.5 {name=VTHP dir=out}
B 5 157.5 117.5 162.5 122.5 {name=VTHN dir=out}
T {AVDD} -40 -275 0 0 0.2 0.2 {hcenter=true}
T {DVDD} 40 -275 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 180 0 0 0.2 0.2 {hcenter=true}
T {VBN} -135 -247 0 0 0.2 0.2 {}
T {VCP} -135 -207 0 0 0.2 0.2 {}
T {TRIMP0} -135 -127 0 0 0.2 0.2 {}
T {TRIMP1} -135 -107 0 0 0.2 0.2 {}
T {TRIMP2} -135 -87 0 0 0.2 0.2 {}
T {TRIMP3} -135 -67 0 0 0.2 0.2 {}
T {TRIMP4} -135 -47 0 0 0.2 0.2 {}
T {TRIMN0} -135 53 0 0 0.2 0.2 {}
T {TRIMN1} -135 73 0 0 0.2 0.2 {}
T {TRIMN2} -135 93 0 0 0.2 0.2 {}
T {TRIMN3} -135 113 0 0 0.2 0.2 {}
T {TRIMN4} -135 133 0 0 0.2 0.2 {}
T {VTHP} 135 -127 0 1 0.2 0.2 {}
T {VTHN} 135 113 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 145 -300 0 0 0.2 0.2 {}
