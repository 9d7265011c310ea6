v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -420 100 -420 {}
L 4 100 -420 100 480 {}
L 4 100 480 -100 480 {}
L 4 -100 480 -100 -420 {}
L 4 0 500 0 480 {}
L 4 -120 220 -100 220 {}
L 4 -120 200 -100 200 {}
L 4 -120 180 -100 180 {}
L 4 -120 160 -100 160 {}
L 4 -120 140 -100 140 {}
L 4 -120 120 -100 120 {}
L 4 -120 100 -100 100 {}
L 4 -120 80 -100 80 {}
L 4 -120 60 -100 60 {}
L 4 -120 40 -100 40 {}
L 4 -120 20 -100 20 {}
L 4 -120 0 -100 0 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 -200 -100 -200 {}
L 4 -120 -220 -100 -220 {}
L 4 -120 -240 -100 -240 {}
L 4 -120 -260 -100 -260 {}
L 4 -120 -280 -100 -280 {}
L 4 -120 -300 -100 -300 {}
L 4 -120 -320 -100 -320 {}
L 4 -120 -340 -100 -340 {}
L 4 -120 -360 -100 -360 {}
L 4 -120 -380 -100 -380 {}
L 4 -120 -400 -100 -400 {}
L 4 -120 280 -100 280 {}
L 4 -120 300 -100 300 {}
L 4 -120 320 -100 320 {}
L 4 -120 340 -100 340 {}
L 4 -120 360 -100 360 {}
L 4 -120 380 -100 380 {}
L 4 -120 400 -100 400 {}
L 4 -120 420 -100 420 {}
L 4 -120 440 -100 440 {}
L 4 -120 460 -100 460 {}
L 4 120 0 100 0 {}
B 5 -2.5 497.5 2.5 502.5 {name=VSS dir=inout}
B 5 -122.5 217.5 -117.5 222.5 {name=TAP0 dir=inout}
B 5 -122.5 197.5 -117.5 202.5 {name=TAP1 dir=inout}
B 5 -122.5 177.5 -117.5 182.5 {name=TAP2 dir=inout}
B 5 -122.5 157.5 -117.5 162.5 {name=TAP3 dir=inout}
B 5 -122.5 137.5 -117.5 142.5 {name=TAP4 dir=inout}
B 5 -122.5 117.5 -117.5 122.5 {name=TAP5 dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=TAP6 dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=TAP7 dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=TAP8 dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=TAP9 dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=TAP10 dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=TAP11 dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=TAP12 dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=TAP13 dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=TAP14 dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=TAP15 dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=TAP16 dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=TAP17 dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=TAP18 dir=inout}
B 5 -122.5 -162.5 -117.5 -157.5 {name=TAP19 dir=inout}
B 5 -122.5 -182.5 -117.5 -177.5 {name=TAP20 dir=inout}
B 5 -122.5 -202.5 -117.5 -197.5 {name=TAP21 dir=inout}
B 5 -122.5 -222.5 -117.5 -217.5 {name=TAP22 dir=inout}
B 5 -122.5 -242.5 -117.5 -237.5 {name=TAP23 dir=inout}
B 5 -122.5 -262.5 -117.5 -257.5 {name=TAP24 dir=inout}
B 5 -122.5 -282.5 -117.5 -277.5 {name=TAP25 dir=inout}
B 5 -122.5 -302.5 -117.5 -297.5 {name=TAP26 dir=inout}
B 5 -122.5 -322.5 -117.5 -317.5 {name=TAP27 dir=inout}
B 5 -122.5 -342.5 -117.5 -337.5 {name=TAP28 dir=inout}
B 5 -122.5 -362.5 -117.5 -357.5 {name=TAP29 dir=inout}
B 5 -122.5 -382.5 -117.5 -377.5 {name=TAP30 dir=inout}
B 5 -122.5 -402.5 -117.5 -397.5 {name=TAP31 dir=inout}
B 5 -122.5 277.5 -117.5 282.5 {name=SEL0 dir=in}
B 5 -122.5 297.5 -117.5 302.5 {name=SEL1 dir=in}
B 5 -122.5 317.5 -117.5 322.5 {name=SEL2 dir=in}
B 5 -122.5 337.5 -117.5 342.5 {name=SEL3 dir=in}
B 5 -122.5 357.5 -117.5 362.5 {name=SEL4 dir=in}
B 5 -122.5 377.5 -117.5 382.5 {name=SELB0 dir=in}
B 5 -122.5 397.5 -117.5 402.5 {name=SELB1 dir=in}
B 5 -122.5 417.5 -117.5 422.5 {name=SELB2 dir=in}
B 5 -122.5 437.5 -117.5 442.5 {name=SELB3 dir=in}
B 5 -122.5 457.5 -117.5 462.5 {name=SELB4 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
T {VSS} 0 460 0 0 0.2 0.2 {hcenter=true}
T {TAP0} -95 213 0 0 0.2 0.2 {}
T {TAP1} -95 193 0 0 0.2 0.2 {}
T {TAP2} -95 173 0 0 0.2 0.2 {}
T {TAP3} -95 153 0 0 0.2 0.2 {}
T {TAP4} -95 133 0 0 0.2 0.2 {}
T {TAP5} -95 113 0 0 0.2 0.2 {}
T {TAP6} -95 93 0 0 0.2 0.2 {}
T {TAP7} -95 73 0 0 0.2 0.2 {}
T {TAP8} -95 53 0 0 0.2 0.2 {}
T {TAP9} -95 33 0 0 0.2 0.2 {}
T {TAP10} -95 13 0 0 0.2 0.2 {}
T {TAP11} -95 -7 0 0 0.2 0.2 {}
T {TAP12} -95 -27 0 0 0.2 0.2 {}
T {TAP13} -95 -47 0 0 0.2 0.2 {}
T {TAP14} -95 -67 0 0 0.2 0.2 {}
T {TAP15} -95 -87 0 0 0.2 0.2 {}
T {TAP16} -95 -107 0 0 0.2 0.2 {}
T {TAP17} -95 -127 0 0 0.2 0.2 {}
T {TAP18} -95 -147 0 0 0.2 0.2 {}
T {TAP19} -95 -167 0 0 0.2 0.2 {}
T {TAP20} -95 -187 0 0 0.2 0.2 {}
T {TAP21} -95 -207 0 0 0.2 0.2 {}
T {TAP22} -95 -227 0 0 0.2 0.2 {}
T {TAP23} -95 -247 0 0 0.2 0.2 {}
T {TAP24} -95 -267 0 0 0.2 0.2 {}
T {TAP25} -95 -287 0 0 0.2 0.2 {}
T {TAP26} -95 -307 0 0 0.2 0.2 {}
T {TAP27} -95 -327 0 0 0.2 0.2 {}
T {TAP28} -95 -347 0 0 0.2 0.2 {}
T {TAP29} -95 -367 0 0 0.2 0.2 {}
T {TAP30} -95 -387 0 0 0.2 0.2 {}
T {TAP31} -95 -407 0 0 0.2 0.2 {}
T {SEL0} -95 273 0 0 0.2 0.2 {}
T {SEL1} -95 293 0 0 0.2 0.2 {}
T {SEL2} -95 313 0 0 0.2 0.2 {}
T {SEL3} -95 333 0 0 0.2 0.2 {}
T {SEL4} -95 353 0 0 0.2 0.2 {}
T {SELB0} -95 373 0 0 0.2 0.2 {}
T {SELB1} -95 393 0 0 0.2 0.2 {}
T {SELB2} -95 413 0 0 0.2 0.2 {}
T {SELB3} -95 433 0 0 0.2 0.2 {}
T {SELB4} -95 453 0 0 0.2 0.2 {}
T {OUT} 95 -7 0 1 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {5-bit tree} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 105 -440 0 0 0.2 0.2 {}
