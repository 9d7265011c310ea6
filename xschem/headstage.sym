v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -200 160 -200 {}
L 4 160 -200 160 200 {}
L 4 160 200 -160 200 {}
L 4 -160 200 -160 -200 {}
L 4 -40 -220 -40 -200 {}
L 4 40 220 40 200 {}
L 4 -180 -120 -160 -120 {}
L 4 -180 -80 -160 -80 {}
L 4 -180 -40 -160 -40 {}
L 4 -180 0 -160 0 {}
L 4 -180 40 -160 40 {}
L 4 -180 80 -160 80 {}
L 4 -180 120 -160 120 {}
L 4 -180 160 -160 160 {}
L 4 160 -120 180 -120 {}
L 4 160 -40 180 -40 {}
L 4 160 0 180 0 {}
L 4 160 40 180 40 {}
L 4 160 80 180 80 {}
L 4 160 120 180 120 {}
L 4 160 160 180 160 {}
B 5 -42.5 -222.5 -37.5 -217.5 {name=AVDD dir=inout}
B 5 37.5 217.5 42.5 222.5 {name=VSS dir=inout}
B 5 -182.5 -122.5 -177.5 -117.5 {name=IN dir=inout}
B 5 177.5 -122.5 182.5 -117.5 {name=OUT dir=out}
B 5 -182.5 -82.5 -177.5 -77.5 {name=VCMD dir=in}
B 5 -182.5 -42.5 -177.5 -37.5 {name=VREF dir=in}
B 5 -182.5 -2.5 -177.5 2.5 {name=VBN dir=in}
B 5 -182.5 37.5 -177.5 42.5 {name=VCP dir=in}
B 5 -182.5 77.5 -177.5 82.5 {name=RANGE dir=in}
B 5 -182.5 117.5 -177.5 122.5 {name=RANGEB dir=in}
B 5 177.5 -42.5 182.5 -37.5 {name=PHI1 dir=in}
B 5 177.5 -2.5 182.5 2.5 {name=PHI1B dir=in}
B 5 177.5 37.5 182.5 42.5 {name=PHI2 dir=in}
B 5 177.5 77.5 182.5 82.5 {name=PHI2B dir=in}
B 5 177.5 117.5 182.5 122.5 {name=PHI3 dir=in}
B 5 177.5 157.5 182.5 162.5 {name=PHI3B dir=in}
T {AVDD} -40 -195 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 180 0 0 0.2 0.2 {hcenter=true}
T {IN} -155 -127 0 0 0.2 0.2 {}
T {VCMD} -155 -87 0 0 0.2 0.2 {}
T {VREF} -155 -47 0 0 0.2 0.2 {}
T {VBN} -155 -7 0 0 0.2 0.2 {}
T {VCP} -155 33 0 0 0.2 0.2 {}
T {RANGE} -155 73 0 0 0.2 0.2 {}
T {RANGEB} -155 113 0 0 0.2 0.2 {}
T {OUT} 155 -127 0 1 0.2 0.2 {}
T {PHI1} 155 -47 0 1 0.2 0.2 {}
T {PHI1B} 155 -7 0 1 0.2 0.2 {}
T {PHI2} 155 33 0 1 0.2 0.2 {}
T {PHI2B} 155 73 0 1 0.2 0.2 {}
T {PHI3} 155 113 0 1 0.2 0.2 {}
T {PHI3B} 155 153 0 1 0.2 0.2 {}
T {@symname} 0 -160 0 0 0.3 0.3 {hcenter=true}
T {@name} 165 -220 0 0 0.2 0.2 {}
