v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -760 100 -760 {}
L 4 100 -760 100 660 {}
L 4 100 660 -100 660 {}
L 4 -100 660 -100 -760 {}
L 4 0 -780 0 -760 {}
L 4 0 660 0 680 {}
L 4 100 -700 120 -700 {}
L 4 100 -680 120 -680 {}
L 4 100 -660 120 -660 {}
L 4 100 -640 120 -640 {}
L 4 100 -620 120 -620 {}
L 4 100 -600 120 -600 {}
L 4 100 -580 120 -580 {}
L 4 100 -560 120 -560 {}
L 4 100 -540 120 -540 {}
L 4 100 -520 120 -520 {}
L 4 100 -500 120 -500 {}
L 4 100 -480 120 -480 {}
L 4 100 -460 120 -460 {}
L 4 100 -440 120 -440 {}
L 4 100 -420 120 -420 {}
L 4 100 -400 120 -400 {}
L 4 100 -380 120 -380 {}
L 4 100 -360 120 -360 {}
L 4 100 -340 120 -340 {}
L 4 100 -320 120 -320 {}
L 4 100 -300 120 -300 {}
L 4 100 -280 120 -280 {}
L 4 100 -260 120 -260 {}
L 4 100 -240 120 -240 {}
L 4 100 -220 120 -220 {}
L 4 100 -200 120 -200 {}
L 4 100 -180 120 -180 {}
L 4 100 -160 120 -160 {}
L 4 100 -140 120 -140 {}
L 4 100 -120 120 -120 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
L 4 100 100 120 100 {}
L 4 100 120 120 120 {}
L 4 100 140 120 140 {}
L 4 100 160 120 160 {}
L 4 100 180 120 180 {}
L 4 100 200 120 200 {}
L 4 100 220 120 220 {}
L 4 100 240 120 240 {}
L 4 100 260 120 260 {}
L 4 100 280 120 280 {}
L 4 100 300 120 300 {}
L 4 100 320 120 320 {}
L 4 100 340 120 340 {}
L 4 100 360 120 360 {}
L 4 100 380 120 380 {}
L 4 100 400 120 400 {}
L 4 100 420 120 420 {}
L 4 100 440 120 440 {}
L 4 100 460 120 460 {}
L 4 100 480 120 480 {}
L 4 100 500 120 500 {}
L 4 100 520 120 520 {}
L 4 100 540 120 540 {}
L 4 100 560 120 560 {}
L 4 100 580 120 580 {}
L 4 100 600 120 600 {}
B 5 -2.5 -782.5 2.5 -777.5 {name=AVDD dir=inout}
B 5 -2.5 677.5 2.5 682.5 {name=VSS dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=UP0 dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=UP1 dir=out}
B 5 117.5 -122.5 122.5 -117.5 {name=UP2 dir=out}
B 5 117.5 -142.5 122.5 -137.5 {name=UP3 dir=out}
B 5 117.5 -162.5 122.5 -157.5 {name=UP4 dir=out}
B 5 117.5 -182.5 122.5 -177.5 {name=UP5 dir=out}
B 5 117.5 -202.5 122.5 -197.5 {name=UP6 dir=out}
B 5 117.5 -222.5 122.5 -217.5 {name=UP7 dir=out}
B 5 117.5 -242.5 122.5 -237.5 {name=UP8 dir=out}
B 5 117.5 -262.5 122.5 -257.5 {name=UP9 dir=out}
B 5 117.5 -282.5 122.5 -277.5 {name=UP10 dir=out}
B 5 117.5 -302.5 122.5 -297.5 {name=UP11 dir=out}
B 5 117.5 -322.5 122.5 -317.5 {name=UP12 dir=out}
B 5 117.5 -342.5 122.5 -337.5 {name=UP13 dir=out}
B 5 117.5 -362.5 122.5 -357.5 {name=UP14 dir=out}
B 5 117.5 -382.5 122.5 -377.5 {name=UP15 dir=out}
B 5 117.5 -402.5 122.5 -397.5 {name=UP16 dir=out}
B 5 117.5 -422.5 122.5 -417.5 {name=UP17 dir=out}
B 5 117.5 -442.5 122.5 -437.5 {name=UP18 dir=out}
B 5 117.5 -462.5 122.5 -457.5 {name=UP19 dir=out}
B 5 117.5 -482.5 122.5 -477.5 {name=UP20 dir=out}
B 5 117.5 -502.5 122.5 -497.5 {name=UP21 dir=out}
B 5 117.5 -522.5 122.5 -517.5 {name=UP22 dir=out}
B 5 117.5 -542.5 122.5 -537.5 {name=UP23 dir=out}
B 5 117.5 -562.5 122.5 -557.5 {name=UP24 dir=out}
B 5 117.5 -582.5 122.5 -577.5 {name=UP25 dir=out}
B 5 117.5 -602.5 122.5 -597.5 {name=UP26 dir=out}
B 5 117.5 -622.5 122.5 -617.5 {name=UP27 dir=out}
B 5 117.5 -642.5 122.5 -637.5 {name=UP28 dir=out}
B 5 117.5 -662.5 122.5 -657.5 {name=UP29 dir=out}
B 5 117.5 -682.5 122.5 -677.5 {name=UP30 dir=out}
B 5 117.5 -702.5 122.5 -697.5 {name=UP31 dir=out}
B 5 117.5 597.5 122.5 602.5 {name=LO0 dir=out}
B 5 117.5 577.5 122.5 582.5 {name=LO1 dir=out}
B 5 117.5 557.5 122.5 562.5 {name=LO2 dir=out}
B 5 117.5 537.5 122.5 542.5 {name=LO3 dir=out}
B 5 117.5 517.5 122.5 522.5 {name=LO4 dir=out}
B 5 117.5 497.5 122.5 502.5 {name=LO5 dir=out}
B 5 117.5 477.5 122.5 482.5 {name=LO6 dir=out}
B 5 117.5 457.5 122.5 462.5 {name=LO7 dir=out}
B 5 117.5 437.5 122.5 442.5 {name=LO8 dir=out}
B 5 117.5 417.5 122.5 422.5 {name=LO9 dir=out}
B 5 117.5 397.5 122.5 402.5 {name=LO10 dir=out}
B 5 117.5 377.5 122.5 382.5 {name=LO11 dir=out}
B 5 117.5 357.5 122.5 362.5 {name=LO12 dir=out}
B 5 117.5 337.5 122.5 342.5 {name=LO13 dir=out}
B 5 117.5 317.5 122.5 322.5 {name=LO14 dir=out}
B 5 117.5 297.5 122.5 302.5 {name=LO15 dir=out}
B 5 117.5 277.5 122.5 282.5 {name=LO16 dir=out}
B 5 117.5 257.5 122.5 262.5 {name=LO17 dir=out}
B 5 117.5 237.5 122.5 242.5 {name=LO18 dir=out}
B 5 117.5 217.5 122.5 222.5 {name=LO19 dir=out}
B 5 117.5 197.5 122.5 202.5 {name=LO20 dir=out}
B 5 117.5 177.5 122.5 182.5 {name=LO21 dir=out}
B 5 117.5 157.5 122.5 162.5 {name=LO22 dir=out}
B 5 117.5 137.5 122.5 142.5 {name=LO23 dir=out}
B 5 117.5 117.5 122.5 122.5 {name=LO24 dir=out}
B 5 117.5 97.5 122.5 102.5 {name=LO25 dir=out}
B 5 117.5 77.5 122.5 82.5 {name=LO26 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=LO27 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=LO28 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=LO29 dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=LO30 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=LO31 dir=out}
T {AVDD} 0 -755 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 635 0 0 0.2 0.2 {hcenter=true}
T {UP0} 95 -87 0 1 0.15 0.15 {}
T {UP1} 95 -107 0 1 0.15 0.15 {}
T {UP2} 95 -127 0 1 0.15 0.15 {}
T {UP3} 95 -147 0 1 0.15 0.15 {}
T {UP4} 95 -167 0 1 0.15 0.15 {}
T {UP5} 95 -187 0 1 0.15 0.15 {}
T {UP6} 95 -207 0 1 0.15 0.15 {}
T {UP7} 95 -227 0 1 0.15 0.15 {}
T {UP8} 95 -247 0 1 0.15 0.15 {}
T {UP9} 95 -267 0 1 0.15 0.15 {}
T {UP10} 95 -287 0 1 0.15 0.15 {}
T {UP11} 95 -307 0 1 0.15 0.15 {}
T {UP12} 95 -327 0 1 0.15 0.15 {}
T {UP13} 95 -347 0 1 0.15 0.15 {}
T {UP14} 95 -367 0 1 0.15 0.15 {}
T {UP15} 95 -387 0 1 0.15 0.15 {}
T {UP16} 95 -407 0 1 0.15 0.15 {}
T {UP17} 95 -427 0 1 0.15 0.15 {}
T {UP18} 95 -447 0 1 0.15 0.15 {}
T {UP19} 95 -467 0 1 0.15 0.15 {}
T {UP20} 95 -487 0 1 0.15 0.15 {}
T {UP21} 95 -507 0 1 0.15 0.15 {}
T {UP22} 95 -527 0 1 0.15 0.15 {}
T {UP23} 95 -547 0 1 0.15 0.15 {}
T {UP24} 95 -567 0 1 0.15 0.15 {}
T {UP25} 95 -587 0 1 0.15 0.15 {}
T {UP26} 95 -607 0 1 0.15 0.15 {}
T {UP27} 95 -627 0 1 0.15 0.15 {}
T {UP28} 95 -647 0 1 0.15 0.15 {}
T {UP29} 95 -667 0 1 0.15 0.15 {}
T {UP30} 95 -687 0 1 0.15 0.15 {}
T {UP31} 95 -707 0 1 0.15 0.15 {}
T {LO0} 95 593 0 1 0.15 0.15 {}
T {LO1} 95 573 0 1 0.15 0.15 {}
T {LO2} 95 553 0 1 0.15 0.15 {}
T {LO3} 95 533 0 1 0.15 0.15 {}
T {LO4} 95 513 0 1 0.15 0.15 {}
T {LO5} 95 493 0 1 0.15 0.15 {}
T {LO6} 95 473 0 1 0.15 0.15 {}
T {LO7} 95 453 0 1 0.15 0.15 {}
T {LO8} 95 433 0 1 0.15 0.15 {}
T {LO9} 95 413 0 1 0.15 0.15 {}
T {LO10} 95 393 0 1 0.15 0.15 {}
T {LO11} 95 373 0 1 0.15 0.15 {}
T {LO12} 95 353 0 1 0.15 0.15 {}
T {LO13} 95 333 0 1 0.15 0.15 {}
T {LO14} 95 313 0 1 0.15 0.15 {}
T {LO15} 95 293 0 1 0.15 0.15 {}
T {LO16} 95 273 0 1 0.15 0.15 {}
T {LO17} 95 253 0 1 0.15 0.15 {}
T {LO18} 95 233 0 1 0.15 0.15 {}
T {LO19} 95 213 0 1 0.15 0.15 {}
T {LO20} 95 193 0 1 0.15 0.15 {}
T {LO21} 95 173 0 1 0.15 0.15 {}
T {LO22} 95 153 0 1 0.15 0.15 {}
T {LO23} 95 133 0 1 0.15 0.15 {}
T {LO24} 95 113 0 1 0.15 0.15 {}
T {LO25} 95 93 0 1 0.15 0.15 {}
T {LO26} 95 73 0 1 0.15 0.15 {}
T {LO27} 95 53 0 1 0.15 0.15 {}
T {LO28} 95 33 0 1 0.15 0.15 {}
T {LO29} 95 13 0 1 0.15 0.15 {}
T {LO30} 95 -7 0 1 0.15 0.15 {}
T {LO31} 95 -27 0 1 0.15 0.15 {}
T {@symname} -90 -20 0 0 0.3 0.3 {}
T {@name} -90 10 0 0 0.2 0.2 {}
