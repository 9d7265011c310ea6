v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 30 0 40 {lab=VSS}
N 0 40 60 40 {lab=VSS}
N 0 -30 0 -40 {lab=VSS}
N 0 -40 60 -40 {lab=VSS}
N 0 -90 0 -80 {lab=VSS}
N 0 -80 60 -80 {lab=VSS}
N 0 -170 0 -150 {lab=coarse_low_1}
N 0 -250 0 -230 {lab=coarse_low_2}
N 0 -330 0 -310 {lab=coarse_low_3}
N 0 -410 0 -390 {lab=coarse_low_4}
N 0 -490 0 -470 {lab=coarse_low_5}
N 0 -570 0 -550 {lab=coarse_low_6}
N 0 -650 0 -630 {lab=coarse_low_7}
N 0 -730 0 -710 {lab=coarse_low_8}
N 0 -810 0 -790 {lab=coarse_low_9}
N 0 -890 0 -870 {lab=coarse_low_10}
N 0 -970 0 -950 {lab=coarse_low_11}
N 0 -1050 0 -1030 {lab=coarse_low_12}
N 0 -1130 0 -1110 {lab=coarse_low_13}
N 0 -1210 0 -1190 {lab=coarse_low_14}
N 0 -1290 0 -1270 {lab=coarse_low_15}
N 0 -1370 0 -1350 {lab=coarse_low_16}
N 0 -1450 0 -1430 {lab=coarse_low_17}
N 0 -1530 0 -1510 {lab=coarse_low_18}
N 0 -1610 0 -1590 {lab=coarse_low_19}
N 0 -1690 0 -1670 {lab=coarse_low_20}
N 0 -1750 0 -1760 {lab=LO0}
N 0 -1760 60 -1760 {lab=LO0}
N 0 -1810 0 -1800 {lab=VSS}
N 0 -1800 60 -1800 {lab=VSS}
N 0 -1870 0 -1880 {lab=VSS}
N 0 -1880 60 -1880 {lab=VSS}
N 360 30 360 40 {lab=VSS}
N 360 40 420 40 {lab=VSS}
N 360 -30 360 -40 {lab=VSS}
N 360 -40 420 -40 {lab=VSS}
N 360 -90 360 -80 {lab=LO0}
N 360 -80 420 -80 {lab=LO0}
N 360 -170 360 -160 {lab=LO1}
N 360 -160 420 -160 {lab=LO1}
N 360 -160 360 -150 {lab=LO1}
N 360 -250 360 -240 {lab=LO2}
N 360 -240 420 -240 {lab=LO2}
N 360 -240 360 -230 {lab=LO2}
N 360 -330 360 -320 {lab=LO3}
N 360 -320 420 -320 {lab=LO3}
N 360 -320 360 -310 {lab=LO3}
N 360 -410 360 -400 {lab=LO4}
N 360 -400 420 -400 {lab=LO4}
N 360 -400 360 -390 {lab=LO4}
N 360 -490 360 -480 {lab=LO5}
N 360 -480 420 -480 {lab=LO5}
N 360 -480 360 -470 {lab=LO5}
N 360 -570 360 -560 {lab=LO6}
N 360 -560 420 -560 {lab=LO6}
N 360 -560 360 -550 {lab=LO6}
N 360 -650 360 -640 {lab=LO7}
N 360 -640 420 -640 {lab=LO7}
N 360 -640 360 -630 {lab=LO7}
N 360 -730 360 -720 {lab=LO8}
N 360 -720 420 -720 {lab=LO8}
N 360 -720 360 -710 {lab=LO8}
N 360 -810 360 -800 {lab=LO9}
N 360 -800 420 -800 {lab=LO9}
N 360 -800 360 -790 {lab=LO9}
N 360 -890 360 -880 {lab=LO10}
N 360 -880 420 -880 {lab=LO10}
N 360 -880 360 -870 {lab=LO10}
N 360 -970 360 -960 {lab=LO11}
N 360 -960 420 -960 {lab=LO11}
N 360 -960 360 -950 {lab=LO11}
N 360 -1050 360 -1040 {lab=LO12}
N 360 -1040 420 -1040 {lab=LO12}
N 360 -1040 360 -1030 {lab=LO12}
N 360 -1130 360 -1120 {lab=LO13}
N 360 -1120 420 -1120 {lab=LO13}
N 360 -1120 360 -1110 {lab=LO13}
N 360 -1210 360 -1200 {lab=LO14}
N 360 -1200 420 -1200 {lab=LO14}
N 360 -1200 360 -1190 {lab=LO14}
N 360 -1290 360 -1280 {lab=LO15}
N 360 -1280 420 -1280 {lab=LO15}
N 360 -1280 360 -1270 {lab=LO15}
N 360 -1370 360 -1360 {lab=LO16}
N 360 -1360 420 -1360 {lab=LO16}
N 360 -1360 360 -1350 {lab=LO16}
N 360 -1450 360 -1440 {lab=LO17}
N 360 -1440 420 -1440 {lab=LO17}
N 360 -1440 360 -1430 {lab=LO17}
N 360 -1530 360 -1520 {lab=LO18}
N 360 -1520 420 -1520 {lab=LO18}
N 360 -1520 360 -1510 {lab=LO18}
N 360 -1610 360 -1600 {lab=LO19}
N 360 -1600 420 -1600 {lab=LO19}
N 360 -1600 360 -1590 {lab=LO19}
N 360 -1690 360 -1680 {lab=LO20}
N 360 -1680 420 -1680 {lab=LO20}
N 360 -1680 360 -1670 {lab=LO20}
N 360 -1770 360 -1760 {lab=LO21}
N 360 -1760 420 -1760 {lab=LO21}
N 360 -1760 360 -1750 {lab=LO21}
N 360 -1850 360 -1840 {lab=LO22}
N 360 -1840 420 -1840 {lab=LO22}
N 360 -1840 360 -1830 {lab=LO22}
N 360 -1930 360 -1920 {lab=LO23}
N 360 -1920 420 -1920 {lab=LO23}
N 360 -1920 360 -1910 {lab=LO23}
N 360 -2010 360 -2000 {lab=LO24}
N 360 -2000 420 -2000 {lab=LO24}
N 360 -2000 360 -1990 {lab=LO24}
N 360 -2090 360 -2080 {lab=LO25}
N 360 -2080 420 -2080 {lab=LO25}
N 360 -2080 360 -2070 {lab=LO25}
N 360 -2170 360 -2160 {lab=LO26}
N 360 -2160 420 -2160 {lab=LO26}
N 360 -2160 360 -2150 {lab=LO26}
N 360 -2250 360 -2240 {lab=LO27}
N 360 -2240 420 -2240 {lab=LO27}
N 360 -2240 360 -2230 {lab=LO27}
N 360 -2330 360 -2320 {lab=LO28}
N 360 -2320 420 -2320 {lab=LO28}
N 360 -2320 360 -2310 {lab=LO28}
N 360 -2410 360 -2400 {lab=LO29}
N 360 -2400 420 -2400 {lab=LO29}
N 360 -2400 360 -2390 {lab=LO29}
N 360 -2490 360 -2480 {lab=LO30}
N 360 -2480 420 -2480 {lab=LO30}
N 360 -2480 360 -2470 {lab=LO30}
N 360 -2550 360 -2560 {lab=LO31}
N 360 -2560 420 -2560 {lab=LO31}
N 360 -2610 360 -2600 {lab=VSS}
N 360 -2600 420 -2600 {lab=VSS}
N 360 -2670 360 -2680 {lab=VSS}
N 360 -2680 420 -2680 {lab=VSS}
N 720 30 720 40 {lab=VSS}
N 720 40 780 40 {lab=VSS}
N 720 -30 720 -40 {lab=VSS}
N 720 -40 780 -40 {lab=VSS}
N 720 -90 720 -80 {lab=LO31}
N 720 -80 780 -80 {lab=LO31}
N 720 -170 720 -150 {lab=coarse_middle_1}
N 720 -250 720 -230 {lab=coarse_middle_2}
N 720 -330 720 -310 {lab=coarse_middle_3}
N 720 -410 720 -390 {lab=coarse_middle_4}
N 720 -490 720 -470 {lab=coarse_middle_5}
N 720 -570 720 -550 {lab=coarse_middle_6}
N 720 -650 720 -630 {lab=coarse_middle_7}
N 720 -730 720 -710 {lab=coarse_middle_8}
N 720 -810 720 -790 {lab=coarse_middle_9}
N 720 -890 720 -870 {lab=coarse_middle_10}
N 720 -970 720 -950 {lab=coarse_middle_11}
N 720 -1050 720 -1030 {lab=coarse_middle_12}
N 720 -1130 720 -1110 {lab=coarse_middle_13}
N 720 -1210 720 -1190 {lab=coarse_middle_14}
N 720 -1290 720 -1270 {lab=coarse_middle_15}
N 720 -1350 720 -1360 {lab=UP0}
N 720 -1360 780 -1360 {lab=UP0}
N 720 -1410 720 -1400 {lab=VSS}
N 720 -1400 780 -1400 {lab=VSS}
N 720 -1470 720 -1480 {lab=VSS}
N 720 -1480 780 -1480 {lab=VSS}
N 1080 30 1080 40 {lab=VSS}
N 1080 40 1140 40 {lab=VSS}
N 1080 -30 1080 -40 {lab=VSS}
N 1080 -40 1140 -40 {lab=VSS}
N 1080 -90 1080 -80 {lab=UP0}
N 1080 -80 1140 -80 {lab=UP0}
N 1080 -170 1080 -160 {lab=UP1}
N 1080 -160 1140 -160 {lab=UP1}
N 1080 -160 1080 -150 {lab=UP1}
N 1080 -250 1080 -240 {lab=UP2}
N 1080 -240 1140 -240 {lab=UP2}
N 1080 -240 1080 -230 {lab=UP2}
N 1080 -330 1080 -320 {lab=UP3}
N 1080 -320 1140 -320 {lab=UP3}
N 1080 -320 1080 -310 {lab=UP3}
N 1080 -410 1080 -400 {lab=UP4}
N 1080 -400 1140 -400 {lab=UP4}
N 1080 -400 1080 -390 {lab=UP4}
N 1080 -490 1080 -480 {lab=UP5}
N 1080 -480 1140 -480 {lab=UP5}
N 1080 -480 1080 -470 {lab=UP5}
N 1080 -570 1080 -560 {lab=UP6}
N 1080 -560 1140 -560 {lab=UP6}
N 1080 -560 1080 -550 {lab=UP6}
N 1080 -650 1080 -640 {lab=UP7}
N 1080 -640 1140 -640 {lab=UP7}
N 1080 -640 1080 -630 {lab=UP7}
N 1080 -730 1080 -720 {lab=UP8}
N 1080 -720 1140 -720 {lab=UP8}
N 1080 -720 1080 -710 {lab=UP8}
N 1080 -810 1080 -800 {lab=UP9}
N 1080 -800 1140 -800 {lab=UP9}
N 1080 -800 1080 -790 {lab=UP9}
N 1080 -890 1080 -880 {lab=UP10}
N 1080 -880 1140 -880 {lab=UP10}
N 1080 -880 1080 -870 {lab=UP10}
N 1080 -970 1080 -960 {lab=UP11}
N 1080 -960 1140 -960 {lab=UP11}
N 1080 -960 1080 -950 {lab=UP11}
N 1080 -1050 1080 -1040 {lab=UP12}
N 1080 -1040 1140 -1040 {lab=UP12}
N 1080 -1040 1080 -1030 {lab=UP12}
N 1080 -1130 1080 -1120 {lab=UP13}
N 1080 -1120 1140 -1120 {lab=UP13}
N 1080 -1120 1080 -1110 {lab=UP13}
N 1080 -1210 1080 -1200 {lab=UP14}
N 1080 -1200 1140 -1200 {lab=UP14}
N 1080 -1200 1080 -1190 {lab=UP14}
N 1080 -1290 1080 -1280 {lab=UP15}
N 1080 -1280 1140 -1280 {lab=UP15}
N 1080 -1280 1080 -1270 {lab=UP15}
N 1080 -1370 1080 -1360 {lab=UP16}
N 1080 -1360 1140 -1360 {lab=UP16}
N 1080 -1360 1080 -1350 {lab=UP16}
N 1080 -1450 1080 -1440 {lab=UP17}
N 1080 -1440 1140 -1440 {lab=UP17}
N 1080 -1440 1080 -1430 {lab=UP17}
N 1080 -1530 1080 -1520 {lab=UP18}
N 1080 -1520 1140 -1520 {lab=UP18}
N 1080 -1520 1080 -1510 {lab=UP18}
N 1080 -1610 1080 -1600 {lab=UP19}
N 1080 -1600 1140 -1600 {lab=UP19}
N 1080 -1600 1080 -1590 {lab=UP19}
N 1080 -1690 1080 -1680 {lab=UP20}
N 1080 -1680 1140 -1680 {lab=UP20}
N 1080 -1680 1080 -1670 {lab=UP20}
N 1080 -1770 1080 -1760 {lab=UP21}
N 1080 -1760 1140 -1760 {lab=UP21}
N 1080 -1760 1080 -1750 {lab=UP21}
N 1080 -1850 1080 -1840 {lab=UP22}
N 1080 -1840 1140 -1840 {lab=UP22}
N 1080 -1840 1080 -1830 {lab=UP22}
N 1080 -1930 1080 -1920 {lab=UP23}
N 1080 -1920 1140 -1920 {lab=UP23}
N 1080 -1920 1080 -1910 {lab=UP23}
N 1080 -2010 1080 -2000 {lab=UP24}
N 1080 -2000 1140 -2000 {lab=UP24}
N 1080 -2000 1080 -1990 {lab=UP24}
N 1080 -2090 1080 -2080 {lab=UP25}
N 1080 -2080 1140 -2080 {lab=UP25}
N 1080 -2080 1080 -2070 {lab=UP25}
N 1080 -2170 1080 -2160 {lab=UP26}
N 1080 -2160 1140 -2160 {lab=UP26}
N 1080 -2160 1080 -2150 {lab=UP26}
N 1080 -2250 1080 -2240 {lab=UP27}
N 1080 -2240 1140 -2240 {lab=UP27}
N 1080 -2240 1080 -2230 {lab=UP27}
N 1080 -2330 1080 -2320 {lab=UP28}
N 1080 -2320 1140 -2320 {lab=UP28}
N 1080 -2320 1080 -2310 {lab=UP28}
N 1080 -2410 1080 -2400 {lab=UP29}
N 1080 -2400 1140 -2400 {lab=UP29}
N 1080 -2400 1080 -2390 {lab=UP29}
N 1080 -2490 1080 -2480 {lab=UP30}
N 1080 -2480 1140 -2480 {lab=UP30}
N 1080 -2480 1080 -2470 {lab=UP30}
N 1080 -2550 1080 -2560 {lab=UP31}
N 1080 -2560 1140 -2560 {lab=UP31}
N 1080 -2610 1080 -2600 {lab=VSS}
N 1080 -2600 1140 -2600 {lab=VSS}
N 1080 -2670 1080 -2680 {lab=VSS}
N 1080 -2680 1140 -2680 {lab=VSS}
N 1440 30 1440 40 {lab=VSS}
N 1440 40 1500 40 {lab=VSS}
N 1440 -30 1440 -40 {lab=VSS}
N 1440 -40 1500 -40 {lab=VSS}
N 1440 -90 1440 -80 {lab=UP31}
N 1440 -80 1500 -80 {lab=UP31}
N 1440 -170 1440 -150 {lab=coarse_high_1}
N 1440 -250 1440 -230 {lab=coarse_high_2}
N 1440 -330 1440 -310 {lab=coarse_high_3}
N 1440 -410 1440 -390 {lab=coarse_high_4}
N 1440 -490 1440 -470 {lab=coarse_high_5}
N 1440 -570 1440 -550 {lab=coarse_high_6}
N 1440 -650 1440 -630 {lab=coarse_high_7}
N 1440 -730 1440 -710 {lab=coarse_high_8}
N 1440 -810 1440 -790 {lab=coarse_high_9}
N 1440 -890 1440 -870 {lab=coarse_high_10}
N 1440 -970 1440 -950 {lab=coarse_high_11}
N 1440 -1050 1440 -1030 {lab=coarse_high_12}
N 1440 -1130 1440 -1110 {lab=coarse_high_13}
N 1440 -1210 1440 -1190 {lab=coarse_high_14}
N 1440 -1290 1440 -1270 {lab=coarse_high_15}
N 1440 -1370 1440 -1350 {lab=coarse_high_16}
N 1440 -1450 1440 -1430 {lab=coarse_high_17}
N 1440 -1530 1440 -1510 {lab=coarse_high_18}
N 1440 -1610 1440 -1590 {lab=coarse_high_19}
N 1440 -1690 1440 -1670 {lab=coarse_high_20}
N 1440 -1770 1440 -1750 {lab=coarse_high_21}
N 1440 -1850 1440 -1830 {lab=coarse_high_22}
N 1440 -1910 1440 -1920 {lab=AVDD}
N 1440 -1920 1500 -1920 {lab=AVDD}
N 1440 -1970 1440 -1960 {lab=VSS}
N 1440 -1960 1500 -1960 {lab=VSS}
N 1440 -2030 1440 -2040 {lab=VSS}
N 1440 -2040 1500 -2040 {lab=VSS}
T {Generated by xschem/primitives.py from the floor plans of nitlay. Edit the plans and run it again.} -400 -2920 0 0 0.3 0.3 {}
T {coarse_low} -60 60 0 0 0.3 0.3 {}
T {21 strips of 2.85 x 65.9 um} -60 90 0 0 0.3 0.3 {}
T {fine_low} 300 60 0 0 0.3 0.3 {}
T {31 strips of 2.85 x 10.47 um} 300 90 0 0 0.3 0.3 {}
T {coarse_middle} 660 60 0 0 0.3 0.3 {}
T {16 strips of 2.85 x 67.55 um} 660 90 0 0 0.3 0.3 {}
T {fine_high} 1020 60 0 0 0.3 0.3 {}
T {31 strips of 2.85 x 10.47 um} 1020 90 0 0 0.3 0.3 {}
T {coarse_high} 1380 60 0 0 0.3 0.3 {}
T {23 strips of 2.85 x 65.86 um} 1380 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 0 0 0 {name=coarse_low_dummy_0
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -120 0 0 {name=coarse_low_0
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -200 0 0 {name=coarse_low_1
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -280 0 0 {name=coarse_low_2
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -360 0 0 {name=coarse_low_3
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -440 0 0 {name=coarse_low_4
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -520 0 0 {name=coarse_low_5
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -600 0 0 {name=coarse_low_6
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -680 0 0 {name=coarse_low_7
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -760 0 0 {name=coarse_low_8
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -840 0 0 {name=coarse_low_9
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -920 0 0 {name=coarse_low_10
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -1000 0 0 {name=coarse_low_11
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -1080 0 0 {name=coarse_low_12
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -1160 0 0 {name=coarse_low_13
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -1240 0 0 {name=coarse_low_14
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -1320 0 0 {name=coarse_low_15
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -1400 0 0 {name=coarse_low_16
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -1480 0 0 {name=coarse_low_17
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -1560 0 0 {name=coarse_low_18
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -1640 0 0 {name=coarse_low_19
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -1720 0 0 {name=coarse_low_20
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 -1840 0 0 {name=coarse_low_dummy_22
L=65.9
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 0 0 0 {name=fine_low_dummy_0
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -120 0 0 {name=fine_low_0
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -200 0 0 {name=fine_low_1
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -280 0 0 {name=fine_low_2
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -360 0 0 {name=fine_low_3
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -440 0 0 {name=fine_low_4
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -520 0 0 {name=fine_low_5
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -600 0 0 {name=fine_low_6
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -680 0 0 {name=fine_low_7
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -760 0 0 {name=fine_low_8
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -840 0 0 {name=fine_low_9
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -920 0 0 {name=fine_low_10
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1000 0 0 {name=fine_low_11
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1080 0 0 {name=fine_low_12
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1160 0 0 {name=fine_low_13
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1240 0 0 {name=fine_low_14
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1320 0 0 {name=fine_low_15
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1400 0 0 {name=fine_low_16
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1480 0 0 {name=fine_low_17
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1560 0 0 {name=fine_low_18
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1640 0 0 {name=fine_low_19
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1720 0 0 {name=fine_low_20
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1800 0 0 {name=fine_low_21
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1880 0 0 {name=fine_low_22
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -1960 0 0 {name=fine_low_23
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -2040 0 0 {name=fine_low_24
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -2120 0 0 {name=fine_low_25
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -2200 0 0 {name=fine_low_26
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -2280 0 0 {name=fine_low_27
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -2360 0 0 {name=fine_low_28
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -2440 0 0 {name=fine_low_29
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -2520 0 0 {name=fine_low_30
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 360 -2640 0 0 {name=fine_low_dummy_32
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 0 0 0 {name=coarse_middle_dummy_0
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -120 0 0 {name=coarse_middle_0
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -200 0 0 {name=coarse_middle_1
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -280 0 0 {name=coarse_middle_2
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -360 0 0 {name=coarse_middle_3
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -440 0 0 {name=coarse_middle_4
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -520 0 0 {name=coarse_middle_5
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -600 0 0 {name=coarse_middle_6
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -680 0 0 {name=coarse_middle_7
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -760 0 0 {name=coarse_middle_8
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -840 0 0 {name=coarse_middle_9
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -920 0 0 {name=coarse_middle_10
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -1000 0 0 {name=coarse_middle_11
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -1080 0 0 {name=coarse_middle_12
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -1160 0 0 {name=coarse_middle_13
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -1240 0 0 {name=coarse_middle_14
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -1320 0 0 {name=coarse_middle_15
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 720 -1440 0 0 {name=coarse_middle_dummy_17
L=67.55
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 0 0 0 {name=fine_high_dummy_0
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -120 0 0 {name=fine_high_0
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -200 0 0 {name=fine_high_1
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -280 0 0 {name=fine_high_2
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -360 0 0 {name=fine_high_3
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -440 0 0 {name=fine_high_4
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -520 0 0 {name=fine_high_5
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -600 0 0 {name=fine_high_6
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -680 0 0 {name=fine_high_7
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -760 0 0 {name=fine_high_8
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -840 0 0 {name=fine_high_9
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -920 0 0 {name=fine_high_10
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1000 0 0 {name=fine_high_11
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1080 0 0 {name=fine_high_12
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1160 0 0 {name=fine_high_13
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1240 0 0 {name=fine_high_14
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1320 0 0 {name=fine_high_15
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1400 0 0 {name=fine_high_16
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1480 0 0 {name=fine_high_17
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1560 0 0 {name=fine_high_18
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1640 0 0 {name=fine_high_19
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1720 0 0 {name=fine_high_20
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1800 0 0 {name=fine_high_21
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1880 0 0 {name=fine_high_22
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -1960 0 0 {name=fine_high_23
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -2040 0 0 {name=fine_high_24
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -2120 0 0 {name=fine_high_25
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -2200 0 0 {name=fine_high_26
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -2280 0 0 {name=fine_high_27
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -2360 0 0 {name=fine_high_28
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -2440 0 0 {name=fine_high_29
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -2520 0 0 {name=fine_high_30
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1080 -2640 0 0 {name=fine_high_dummy_32
L=10.47
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 0 0 0 {name=coarse_high_dummy_0
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -120 0 0 {name=coarse_high_0
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -200 0 0 {name=coarse_high_1
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -280 0 0 {name=coarse_high_2
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -360 0 0 {name=coarse_high_3
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -440 0 0 {name=coarse_high_4
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -520 0 0 {name=coarse_high_5
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -600 0 0 {name=coarse_high_6
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -680 0 0 {name=coarse_high_7
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -760 0 0 {name=coarse_high_8
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -840 0 0 {name=coarse_high_9
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -920 0 0 {name=coarse_high_10
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -1000 0 0 {name=coarse_high_11
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -1080 0 0 {name=coarse_high_12
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -1160 0 0 {name=coarse_high_13
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -1240 0 0 {name=coarse_high_14
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -1320 0 0 {name=coarse_high_15
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -1400 0 0 {name=coarse_high_16
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -1480 0 0 {name=coarse_high_17
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -1560 0 0 {name=coarse_high_18
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -1640 0 0 {name=coarse_high_19
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -1720 0 0 {name=coarse_high_20
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -1800 0 0 {name=coarse_high_21
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -1880 0 0 {name=coarse_high_22
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 1440 -2000 0 0 {name=coarse_high_dummy_24
L=65.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1
}
C {iopin.sym} -400 -2280 0 0 {name=p_avdd lab=AVDD}
C {iopin.sym} -400 -2250 0 0 {name=p_vss lab=VSS}
C {opin.sym} -400 -2220 0 0 {name=p_up0 lab=UP0}
C {opin.sym} -400 -2190 0 0 {name=p_up1 lab=UP1}
C {opin.sym} -400 -2160 0 0 {name=p_up2 lab=UP2}
C {opin.sym} -400 -2130 0 0 {name=p_up3 lab=UP3}
C {opin.sym} -400 -2100 0 0 {name=p_up4 lab=UP4}
C {opin.sym} -400 -2070 0 0 {name=p_up5 lab=UP5}
C {opin.sym} -400 -2040 0 0 {name=p_up6 lab=UP6}
C {opin.sym} -400 -2010 0 0 {name=p_up7 lab=UP7}
C {opin.sym} -400 -1980 0 0 {name=p_up8 lab=UP8}
C {opin.sym} -400 -1950 0 0 {name=p_up9 lab=UP9}
C {opin.sym} -400 -1920 0 0 {name=p_up10 lab=UP10}
C {opin.sym} -400 -1890 0 0 {name=p_up11 lab=UP11}
C {opin.sym} -400 -1860 0 0 {name=p_up12 lab=UP12}
C {opin.sym} -400 -1830 0 0 {name=p_up13 lab=UP13}
C {opin.sym} -400 -1800 0 0 {name=p_up14 lab=UP14}
C {opin.sym} -400 -1770 0 0 {name=p_up15 lab=UP15}
C {opin.sym} -400 -1740 0 0 {name=p_up16 lab=UP16}
C {opin.sym} -400 -1710 0 0 {name=p_up17 lab=UP17}
C {opin.sym} -400 -1680 0 0 {name=p_up18 lab=UP18}
C {opin.sym} -400 -1650 0 0 {name=p_up19 lab=UP19}
C {opin.sym} -400 -1620 0 0 {name=p_up20 lab=UP20}
C {opin.sym} -400 -1590 0 0 {name=p_up21 lab=UP21}
C {opin.sym} -400 -1560 0 0 {name=p_up22 lab=UP22}
C {opin.sym} -400 -1530 0 0 {name=p_up23 lab=UP23}
C {opin.sym} -400 -1500 0 0 {name=p_up24 lab=UP24}
C {opin.sym} -400 -1470 0 0 {name=p_up25 lab=UP25}
C {opin.sym} -400 -1440 0 0 {name=p_up26 lab=UP26}
C {opin.sym} -400 -1410 0 0 {name=p_up27 lab=UP27}
C {opin.sym} -400 -1380 0 0 {name=p_up28 lab=UP28}
C {opin.sym} -400 -1350 0 0 {name=p_up29 lab=UP29}
C {opin.sym} -400 -1320 0 0 {name=p_up30 lab=UP30}
C {opin.sym} -400 -1290 0 0 {name=p_up31 lab=UP31}
C {opin.sym} -400 -1260 0 0 {name=p_lo0 lab=LO0}
C {opin.sym} -400 -1230 0 0 {name=p_lo1 lab=LO1}
C {opin.sym} -400 -1200 0 0 {name=p_lo2 lab=LO2}
C {opin.sym} -400 -1170 0 0 {name=p_lo3 lab=LO3}
C {opin.sym} -400 -1140 0 0 {name=p_lo4 lab=LO4}
C {opin.sym} -400 -1110 0 0 {name=p_lo5 lab=LO5}
C {opin.sym} -400 -1080 0 0 {name=p_lo6 lab=LO6}
C {opin.sym} -400 -1050 0 0 {name=p_lo7 lab=LO7}
C {opin.sym} -400 -1020 0 0 {name=p_lo8 lab=LO8}
C {opin.sym} -400 -990 0 0 {name=p_lo9 lab=LO9}
C {opin.sym} -400 -960 0 0 {name=p_lo10 lab=LO10}
C {opin.sym} -400 -930 0 0 {name=p_lo11 lab=LO11}
C {opin.sym} -400 -900 0 0 {name=p_lo12 lab=LO12}
C {opin.sym} -400 -870 0 0 {name=p_lo13 lab=LO13}
C {opin.sym} -400 -840 0 0 {name=p_lo14 lab=LO14}
C {opin.sym} -400 -810 0 0 {name=p_lo15 lab=LO15}
C {opin.sym} -400 -780 0 0 {name=p_lo16 lab=LO16}
C {opin.sym} -400 -750 0 0 {name=p_lo17 lab=LO17}
C {opin.sym} -400 -720 0 0 {name=p_lo18 lab=LO18}
C {opin.sym} -400 -690 0 0 {name=p_lo19 lab=LO19}
C {opin.sym} -400 -660 0 0 {name=p_lo20 lab=LO20}
C {opin.sym} -400 -630 0 0 {name=p_lo21 lab=LO21}
C {opin.sym} -400 -600 0 0 {name=p_lo22 lab=LO22}
C {opin.sym} -400 -570 0 0 {name=p_lo23 lab=LO23}
C {opin.sym} -400 -540 0 0 {name=p_lo24 lab=LO24}
C {opin.sym} -400 -510 0 0 {name=p_lo25 lab=LO25}
C {opin.sym} -400 -480 0 0 {name=p_lo26 lab=LO26}
C {opin.sym} -400 -450 0 0 {name=p_lo27 lab=LO27}
C {opin.sym} -400 -420 0 0 {name=p_lo28 lab=LO28}
C {opin.sym} -400 -390 0 0 {name=p_lo29 lab=LO29}
C {opin.sym} -400 -360 0 0 {name=p_lo30 lab=LO30}
C {opin.sym} -400 -330 0 0 {name=p_lo31 lab=LO31}
C {lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 40 0 1 {name=p2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -40 0 1 {name=p3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -120 0 0 {name=p4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -80 0 1 {name=p5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -200 0 0 {name=p6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -280 0 0 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -360 0 0 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -440 0 0 {name=p9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -520 0 0 {name=p10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -600 0 0 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -680 0 0 {name=p12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -760 0 0 {name=p13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -840 0 0 {name=p14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -920 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -1000 0 0 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -1080 0 0 {name=p17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -1160 0 0 {name=p18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -1240 0 0 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -1320 0 0 {name=p20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -1400 0 0 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -1480 0 0 {name=p22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -1560 0 0 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -1640 0 0 {name=p24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -1720 0 0 {name=p25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -1760 0 1 {name=p26 sig_type=std_logic lab=LO0}
C {lab_pin.sym} -20 -1840 0 0 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -1800 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -1880 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=p30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 40 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -40 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -120 0 0 {name=p33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -80 0 1 {name=p34 sig_type=std_logic lab=LO0}
C {lab_pin.sym} 340 -200 0 0 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -160 0 1 {name=p36 sig_type=std_logic lab=LO1}
C {lab_pin.sym} 340 -280 0 0 {name=p37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -240 0 1 {name=p38 sig_type=std_logic lab=LO2}
C {lab_pin.sym} 340 -360 0 0 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -320 0 1 {name=p40 sig_type=std_logic lab=LO3}
C {lab_pin.sym} 340 -440 0 0 {name=p41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -400 0 1 {name=p42 sig_type=std_logic lab=LO4}
C {lab_pin.sym} 340 -520 0 0 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -480 0 1 {name=p44 sig_type=std_logic lab=LO5}
C {lab_pin.sym} 340 -600 0 0 {name=p45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -560 0 1 {name=p46 sig_type=std_logic lab=LO6}
C {lab_pin.sym} 340 -680 0 0 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -640 0 1 {name=p48 sig_type=std_logic lab=LO7}
C {lab_pin.sym} 340 -760 0 0 {name=p49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -720 0 1 {name=p50 sig_type=std_logic lab=LO8}
C {lab_pin.sym} 340 -840 0 0 {name=p51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -800 0 1 {name=p52 sig_type=std_logic lab=LO9}
C {lab_pin.sym} 340 -920 0 0 {name=p53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -880 0 1 {name=p54 sig_type=std_logic lab=LO10}
C {lab_pin.sym} 340 -1000 0 0 {name=p55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -960 0 1 {name=p56 sig_type=std_logic lab=LO11}
C {lab_pin.sym} 340 -1080 0 0 {name=p57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1040 0 1 {name=p58 sig_type=std_logic lab=LO12}
C {lab_pin.sym} 340 -1160 0 0 {name=p59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1120 0 1 {name=p60 sig_type=std_logic lab=LO13}
C {lab_pin.sym} 340 -1240 0 0 {name=p61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1200 0 1 {name=p62 sig_type=std_logic lab=LO14}
C {lab_pin.sym} 340 -1320 0 0 {name=p63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1280 0 1 {name=p64 sig_type=std_logic lab=LO15}
C {lab_pin.sym} 340 -1400 0 0 {name=p65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1360 0 1 {name=p66 sig_type=std_logic lab=LO16}
C {lab_pin.sym} 340 -1480 0 0 {name=p67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1440 0 1 {name=p68 sig_type=std_logic lab=LO17}
C {lab_pin.sym} 340 -1560 0 0 {name=p69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1520 0 1 {name=p70 sig_type=std_logic lab=LO18}
C {lab_pin.sym} 340 -1640 0 0 {name=p71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1600 0 1 {name=p72 sig_type=std_logic lab=LO19}
C {lab_pin.sym} 340 -1720 0 0 {name=p73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1680 0 1 {name=p74 sig_type=std_logic lab=LO20}
C {lab_pin.sym} 340 -1800 0 0 {name=p75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1760 0 1 {name=p76 sig_type=std_logic lab=LO21}
C {lab_pin.sym} 340 -1880 0 0 {name=p77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1840 0 1 {name=p78 sig_type=std_logic lab=LO22}
C {lab_pin.sym} 340 -1960 0 0 {name=p79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1920 0 1 {name=p80 sig_type=std_logic lab=LO23}
C {lab_pin.sym} 340 -2040 0 0 {name=p81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -2000 0 1 {name=p82 sig_type=std_logic lab=LO24}
C {lab_pin.sym} 340 -2120 0 0 {name=p83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -2080 0 1 {name=p84 sig_type=std_logic lab=LO25}
C {lab_pin.sym} 340 -2200 0 0 {name=p85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -2160 0 1 {name=p86 sig_type=std_logic lab=LO26}
C {lab_pin.sym} 340 -2280 0 0 {name=p87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -2240 0 1 {name=p88 sig_type=std_logic lab=LO27}
C {lab_pin.sym} 340 -2360 0 0 {name=p89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -2320 0 1 {name=p90 sig_type=std_logic lab=LO28}
C {lab_pin.sym} 340 -2440 0 0 {name=p91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -2400 0 1 {name=p92 sig_type=std_logic lab=LO29}
C {lab_pin.sym} 340 -2520 0 0 {name=p93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -2480 0 1 {name=p94 sig_type=std_logic lab=LO30}
C {lab_pin.sym} 420 -2560 0 1 {name=p95 sig_type=std_logic lab=LO31}
C {lab_pin.sym} 340 -2640 0 0 {name=p96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -2600 0 1 {name=p97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -2680 0 1 {name=p98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 0 0 0 {name=p99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 40 0 1 {name=p100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -40 0 1 {name=p101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -120 0 0 {name=p102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -80 0 1 {name=p103 sig_type=std_logic lab=LO31}
C {lab_pin.sym} 700 -200 0 0 {name=p104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -280 0 0 {name=p105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -360 0 0 {name=p106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -440 0 0 {name=p107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -520 0 0 {name=p108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -600 0 0 {name=p109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -680 0 0 {name=p110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -760 0 0 {name=p111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -840 0 0 {name=p112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -920 0 0 {name=p113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -1000 0 0 {name=p114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -1080 0 0 {name=p115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -1160 0 0 {name=p116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -1240 0 0 {name=p117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -1320 0 0 {name=p118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -1360 0 1 {name=p119 sig_type=std_logic lab=UP0}
C {lab_pin.sym} 700 -1440 0 0 {name=p120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -1400 0 1 {name=p121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -1480 0 1 {name=p122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=p123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 40 0 1 {name=p124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -40 0 1 {name=p125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -120 0 0 {name=p126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -80 0 1 {name=p127 sig_type=std_logic lab=UP0}
C {lab_pin.sym} 1060 -200 0 0 {name=p128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -160 0 1 {name=p129 sig_type=std_logic lab=UP1}
C {lab_pin.sym} 1060 -280 0 0 {name=p130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -240 0 1 {name=p131 sig_type=std_logic lab=UP2}
C {lab_pin.sym} 1060 -360 0 0 {name=p132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -320 0 1 {name=p133 sig_type=std_logic lab=UP3}
C {lab_pin.sym} 1060 -440 0 0 {name=p134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -400 0 1 {name=p135 sig_type=std_logic lab=UP4}
C {lab_pin.sym} 1060 -520 0 0 {name=p136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -480 0 1 {name=p137 sig_type=std_logic lab=UP5}
C {lab_pin.sym} 1060 -600 0 0 {name=p138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -560 0 1 {name=p139 sig_type=std_logic lab=UP6}
C {lab_pin.sym} 1060 -680 0 0 {name=p140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -640 0 1 {name=p141 sig_type=std_logic lab=UP7}
C {lab_pin.sym} 1060 -760 0 0 {name=p142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -720 0 1 {name=p143 sig_type=std_logic lab=UP8}
C {lab_pin.sym} 1060 -840 0 0 {name=p144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -800 0 1 {name=p145 sig_type=std_logic lab=UP9}
C {lab_pin.sym} 1060 -920 0 0 {name=p146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -880 0 1 {name=p147 sig_type=std_logic lab=UP10}
C {lab_pin.sym} 1060 -1000 0 0 {name=p148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -960 0 1 {name=p149 sig_type=std_logic lab=UP11}
C {lab_pin.sym} 1060 -1080 0 0 {name=p150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -1040 0 1 {name=p151 sig_type=std_logic lab=UP12}
C {lab_pin.sym} 1060 -1160 0 0 {name=p152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -1120 0 1 {name=p153 sig_type=std_logic lab=UP13}
C {lab_pin.sym} 1060 -1240 0 0 {name=p154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -1200 0 1 {name=p155 sig_type=std_logic lab=UP14}
C {lab_pin.sym} 1060 -1320 0 0 {name=p156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -1280 0 1 {name=p157 sig_type=std_logic lab=UP15}
C {lab_pin.sym} 1060 -1400 0 0 {name=p158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -1360 0 1 {name=p159 sig_type=std_logic lab=UP16}
C {lab_pin.sym} 1060 -1480 0 0 {name=p160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -1440 0 1 {name=p161 sig_type=std_logic lab=UP17}
C {lab_pin.sym} 1060 -1560 0 0 {name=p162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -1520 0 1 {name=p163 sig_type=std_logic lab=UP18}
C {lab_pin.sym} 1060 -1640 0 0 {name=p164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -1600 0 1 {name=p165 sig_type=std_logic lab=UP19}
C {lab_pin.sym} 1060 -1720 0 0 {name=p166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -1680 0 1 {name=p167 sig_type=std_logic lab=UP20}
C {lab_pin.sym} 1060 -1800 0 0 {name=p168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -1760 0 1 {name=p169 sig_type=std_logic lab=UP21}
C {lab_pin.sym} 1060 -1880 0 0 {name=p170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -1840 0 1 {name=p171 sig_type=std_logic lab=UP22}
C {lab_pin.sym} 1060 -1960 0 0 {name=p172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -1920 0 1 {name=p173 sig_type=std_logic lab=UP23}
C {lab_pin.sym} 1060 -2040 0 0 {name=p174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -2000 0 1 {name=p175 sig_type=std_logic lab=UP24}
C {lab_pin.sym} 1060 -2120 0 0 {name=p176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -2080 0 1 {name=p177 sig_type=std_logic lab=UP25}
C {lab_pin.sym} 1060 -2200 0 0 {name=p178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -2160 0 1 {name=p179 sig_type=std_logic lab=UP26}
C {lab_pin.sym} 1060 -2280 0 0 {name=p180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -2240 0 1 {name=p181 sig_type=std_logic lab=UP27}
C {lab_pin.sym} 1060 -2360 0 0 {name=p182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -2320 0 1 {name=p183 sig_type=std_logic lab=UP28}
C {lab_pin.sym} 1060 -2440 0 0 {name=p184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -2400 0 1 {name=p185 sig_type=std_logic lab=UP29}
C {lab_pin.sym} 1060 -2520 0 0 {name=p186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -2480 0 1 {name=p187 sig_type=std_logic lab=UP30}
C {lab_pin.sym} 1140 -2560 0 1 {name=p188 sig_type=std_logic lab=UP31}
C {lab_pin.sym} 1060 -2640 0 0 {name=p189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -2600 0 1 {name=p190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -2680 0 1 {name=p191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=p192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 40 0 1 {name=p193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -40 0 1 {name=p194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -120 0 0 {name=p195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -80 0 1 {name=p196 sig_type=std_logic lab=UP31}
C {lab_pin.sym} 1420 -200 0 0 {name=p197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -280 0 0 {name=p198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -360 0 0 {name=p199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -440 0 0 {name=p200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -520 0 0 {name=p201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -600 0 0 {name=p202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -680 0 0 {name=p203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -760 0 0 {name=p204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -840 0 0 {name=p205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -920 0 0 {name=p206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1000 0 0 {name=p207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1080 0 0 {name=p208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1160 0 0 {name=p209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1240 0 0 {name=p210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1320 0 0 {name=p211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1400 0 0 {name=p212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1480 0 0 {name=p213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1560 0 0 {name=p214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1640 0 0 {name=p215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1720 0 0 {name=p216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1800 0 0 {name=p217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1880 0 0 {name=p218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -1920 0 1 {name=p219 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1420 -2000 0 0 {name=p220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -1960 0 1 {name=p221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -2040 0 1 {name=p222 sig_type=std_logic lab=VSS}
