v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 1840 -210 1940 -210 {lab=AVDD}
N 1840 -270 1940 -270 {lab=AVDD}
N 1840 -240 1940 -240 {lab=AVDD}
N 2360 -210 2460 -210 {lab=SENSE}
N 2360 -270 2460 -270 {lab=TAIL}
N 2360 -240 2460 -240 {lab=AVDD}
N 2880 -210 2980 -210 {lab=G}
N 2880 -270 2980 -270 {lab=TAIL}
N 2880 -240 2980 -240 {lab=AVDD}
N 3400 -210 3500 -210 {lab=G}
N 3400 -270 3500 -270 {lab=TAIL}
N 3400 -240 3500 -240 {lab=AVDD}
N 3920 -210 4020 -210 {lab=SENSE}
N 3920 -270 4020 -270 {lab=TAIL}
N 3920 -240 4020 -240 {lab=AVDD}
N 4440 -210 4540 -210 {lab=AVDD}
N 4440 -270 4540 -270 {lab=AVDD}
N 4440 -240 4540 -240 {lab=AVDD}
N 2360 30 2460 30 {lab=AVDD}
N 2360 -30 2460 -30 {lab=AVDD}
N 2360 0 2460 0 {lab=AVDD}
N 2880 30 2980 30 {lab=TAIL_1}
N 2880 -30 2980 -30 {lab=AVDD}
N 2880 0 2980 0 {lab=AVDD}
N 3400 30 3500 30 {lab=TAIL_2}
N 3400 -30 3500 -30 {lab=TAIL_1}
N 3400 0 3500 0 {lab=AVDD}
N 3920 30 4020 30 {lab=AVDD}
N 3920 -30 4020 -30 {lab=AVDD}
N 3920 0 4020 0 {lab=AVDD}
N 2620 270 2720 270 {lab=AVDD}
N 2620 210 2720 210 {lab=AVDD}
N 2620 240 2720 240 {lab=AVDD}
N 3140 270 3240 270 {lab=TAIL}
N 3140 210 3240 210 {lab=TAIL_2}
N 3140 240 3240 240 {lab=AVDD}
N 3660 270 3760 270 {lab=AVDD}
N 3660 210 3760 210 {lab=AVDD}
N 3660 240 3760 240 {lab=AVDD}
N 800 510 900 510 {lab=AVDD}
N 800 450 900 450 {lab=AVDD}
N 800 480 900 480 {lab=AVDD}
N 1320 510 1420 510 {lab=AVDD}
N 1320 450 1420 450 {lab=AVDD}
N 1320 480 1420 480 {lab=AVDD}
N 1840 510 1940 510 {lab=AVDD}
N 1840 450 1940 450 {lab=AVDD}
N 1840 480 1940 480 {lab=AVDD}
N 2360 510 2460 510 {lab=AVDD}
N 2360 450 2460 450 {lab=AVDD}
N 2360 480 2460 480 {lab=AVDD}
N 2880 510 2980 510 {lab=AVDD}
N 2880 450 2980 450 {lab=AVDD}
N 2880 480 2980 480 {lab=AVDD}
N 3400 510 3500 510 {lab=AVDD}
N 3400 450 3500 450 {lab=AVDD}
N 3400 480 3500 480 {lab=AVDD}
N 3920 510 4020 510 {lab=AVDD}
N 3920 450 4020 450 {lab=AVDD}
N 3920 480 4020 480 {lab=AVDD}
N 4440 510 4540 510 {lab=AVDD}
N 4440 450 4540 450 {lab=AVDD}
N 4440 480 4540 480 {lab=AVDD}
N 4960 510 5060 510 {lab=AVDD}
N 4960 450 5060 450 {lab=AVDD}
N 4960 480 5060 480 {lab=AVDD}
N 5480 510 5580 510 {lab=AVDD}
N 5480 450 5580 450 {lab=AVDD}
N 5480 480 5580 480 {lab=AVDD}
N 1840 750 1940 750 {lab=OUT}
N 1840 690 1940 690 {lab=OUT}
N 1840 720 1940 720 {lab=OUT}
N 2360 750 2460 750 {lab=VSS}
N 2360 690 2460 690 {lab=OUT}
N 2360 720 2460 720 {lab=OUT}
N 2880 750 2980 750 {lab=VSS}
N 2880 690 2980 690 {lab=OUT}
N 2880 720 2980 720 {lab=OUT}
N 3400 750 3500 750 {lab=VSS}
N 3400 690 3500 690 {lab=OUT}
N 3400 720 3500 720 {lab=OUT}
N 3920 750 4020 750 {lab=VSS}
N 3920 690 4020 690 {lab=OUT}
N 3920 720 4020 720 {lab=OUT}
N 4440 750 4540 750 {lab=OUT}
N 4440 690 4540 690 {lab=OUT}
N 4440 720 4540 720 {lab=OUT}
N 2360 990 2460 990 {lab=R}
N 2360 930 2460 930 {lab=R}
N 2360 960 2460 960 {lab=R}
N 2880 990 2980 990 {lab=VSS}
N 2880 930 2980 930 {lab=R}
N 2880 960 2980 960 {lab=R}
N 3400 990 3500 990 {lab=GB}
N 3400 930 3500 930 {lab=RB}
N 3400 960 3500 960 {lab=R}
N 3920 990 4020 990 {lab=R}
N 3920 930 4020 930 {lab=R}
N 3920 960 4020 960 {lab=R}
N 20 1230 120 1230 {lab=VSS}
N 20 1170 120 1170 {lab=VSS}
N 20 1200 120 1200 {lab=VSS}
N 540 1230 640 1230 {lab=OUT}
N 540 1170 640 1170 {lab=AVDD}
N 540 1200 640 1200 {lab=VSS}
N 1060 1230 1160 1230 {lab=OUT}
N 1060 1170 1160 1170 {lab=AVDD}
N 1060 1200 1160 1200 {lab=VSS}
N 1580 1230 1680 1230 {lab=OUT}
N 1580 1170 1680 1170 {lab=AVDD}
N 1580 1200 1680 1200 {lab=VSS}
N 2100 1230 2200 1230 {lab=OUT}
N 2100 1170 2200 1170 {lab=AVDD}
N 2100 1200 2200 1200 {lab=VSS}
N 2620 1230 2720 1230 {lab=R}
N 2620 1170 2720 1170 {lab=AVDD}
N 2620 1200 2720 1200 {lab=VSS}
N 3140 1230 3240 1230 {lab=R}
N 3140 1170 3240 1170 {lab=AVDD}
N 3140 1200 3240 1200 {lab=VSS}
N 3660 1230 3760 1230 {lab=OUT}
N 3660 1170 3760 1170 {lab=AVDD}
N 3660 1200 3760 1200 {lab=VSS}
N 4180 1230 4280 1230 {lab=OUT}
N 4180 1170 4280 1170 {lab=AVDD}
N 4180 1200 4280 1200 {lab=VSS}
N 4700 1230 4800 1230 {lab=OUT}
N 4700 1170 4800 1170 {lab=AVDD}
N 4700 1200 4800 1200 {lab=VSS}
N 5220 1230 5320 1230 {lab=OUT}
N 5220 1170 5320 1170 {lab=AVDD}
N 5220 1200 5320 1200 {lab=VSS}
N 5740 1230 5840 1230 {lab=RB}
N 5740 1170 5840 1170 {lab=AVDD}
N 5740 1200 5840 1200 {lab=VSS}
N 6260 1230 6360 1230 {lab=VSS}
N 6260 1170 6360 1170 {lab=VSS}
N 6260 1200 6360 1200 {lab=VSS}
N 2360 1470 2460 1470 {lab=VSS}
N 2360 1410 2460 1410 {lab=VSS}
N 2360 1440 2460 1440 {lab=VSS}
N 2880 1470 2980 1470 {lab=VSS}
N 2880 1410 2980 1410 {lab=SENSE}
N 2880 1440 2980 1440 {lab=VSS}
N 3400 1470 3500 1470 {lab=VSS}
N 3400 1410 3500 1410 {lab=G}
N 3400 1440 3500 1440 {lab=VSS}
N 3920 1470 4020 1470 {lab=VSS}
N 3920 1410 4020 1410 {lab=VSS}
N 3920 1440 4020 1440 {lab=VSS}
N 1840 1710 1940 1710 {lab=VSS}
N 1840 1650 1940 1650 {lab=VSS}
N 1840 1680 1940 1680 {lab=VSS}
N 2360 1710 2460 1710 {lab=VSS}
N 2360 1650 2460 1650 {lab=OUT}
N 2360 1680 2460 1680 {lab=VSS}
N 2880 1710 2980 1710 {lab=VSS}
N 2880 1650 2980 1650 {lab=OUT}
N 2880 1680 2980 1680 {lab=VSS}
N 3400 1710 3500 1710 {lab=VSS}
N 3400 1650 3500 1650 {lab=OUT}
N 3400 1680 3500 1680 {lab=VSS}
N 3920 1710 4020 1710 {lab=VSS}
N 3920 1650 4020 1650 {lab=OUT}
N 3920 1680 4020 1680 {lab=VSS}
N 4440 1710 4540 1710 {lab=VSS}
N 4440 1650 4540 1650 {lab=VSS}
N 4440 1680 4540 1680 {lab=VSS}
N 2360 1950 2460 1950 {lab=VSS}
N 2360 1890 2460 1890 {lab=VSS}
N 2360 1920 2460 1920 {lab=VSS}
N 2880 1950 2980 1950 {lab=VSS}
N 2880 1890 2980 1890 {lab=R}
N 2880 1920 2980 1920 {lab=VSS}
N 3400 1950 3500 1950 {lab=VSS}
N 3400 1890 3500 1890 {lab=GB}
N 3400 1920 3500 1920 {lab=VSS}
N 3920 1950 4020 1950 {lab=VSS}
N 3920 1890 4020 1890 {lab=VSS}
N 3920 1920 4020 1920 {lab=VSS}
N 1840 2190 1940 2190 {lab=VSS}
N 1840 2130 1940 2130 {lab=VSS}
N 1840 2160 1940 2160 {lab=VSS}
N 2360 2190 2460 2190 {lab=VSS}
N 2360 2130 2460 2130 {lab=VSS}
N 2360 2160 2460 2160 {lab=VSS}
N 2880 2190 2980 2190 {lab=VSS}
N 2880 2130 2980 2130 {lab=VSS}
N 2880 2160 2980 2160 {lab=VSS}
N 3400 2190 3500 2190 {lab=VSS}
N 3400 2130 3500 2130 {lab=VSS}
N 3400 2160 3500 2160 {lab=VSS}
N 3920 2190 4020 2190 {lab=VSS}
N 3920 2130 4020 2130 {lab=VSS}
N 3920 2160 4020 2160 {lab=VSS}
N 4440 2190 4540 2190 {lab=VSS}
N 4440 2130 4540 2130 {lab=VSS}
N 4440 2160 4540 2160 {lab=VSS}
T {Generated by xschem/primitives.py from the floor plans of nitlay. Edit the plans and run it again.} -400 -560 0 0 0.3 0.3 {}
T {lower_sense} -100 -350 0 0 0.4 0.4 {}
T {lower_tail} -100 -110 0 0 0.4 0.4 {}
T {lower_hold_boost} -100 370 0 0 0.4 0.4 {}
T {lower_boost} -100 610 0 0 0.4 0.4 {}
T {lower_boost_replica} -100 850 0 0 0.4 0.4 {}
T {lower_native} -100 1090 0 0 0.4 0.4 {}
T {lower_load} -100 1330 0 0 0.4 0.4 {}
T {lower_sink} -100 1570 0 0 0.4 0.4 {}
T {lower_hold} -100 2050 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 -240 0 0 {name=dummy_left_sense_0
W=5
L=10
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 -240 0 0 {name=sense_0
W=5
L=10
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 -240 0 0 {name=sense_replica_0
W=5
L=10
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 -240 0 0 {name=sense_replica_1
W=5
L=10
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -240 0 0 {name=sense_1
W=5
L=10
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4420 -240 0 0 {name=dummy_right_sense_0
W=5
L=10
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 0 0 0 {name=dummy_left_tail_top_0
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 0 0 0 {name=tail_top_0
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 0 0 0 {name=tail_middle_0
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 0 0 0 {name=dummy_right_tail_middle_0
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 240 0 0 {name=dummy_left_tail_bottom_0
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3120 240 0 0 {name=tail_bottom_0
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3640 240 0 0 {name=dummy_right_tail_bottom_0
W=0.42
L=20
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 480 0 0 {name=dummy_left_hold_boost_0
W=10
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 480 0 0 {name=hold_boost_0
W=10
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 480 0 0 {name=hold_boost_1
W=10
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 480 0 0 {name=hold_boost_2
W=10
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 480 0 0 {name=hold_boost_3
W=10
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 480 0 0 {name=hold_boost_4
W=10
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 480 0 0 {name=hold_boost_5
W=10
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4420 480 0 0 {name=hold_boost_6
W=10
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4940 480 0 0 {name=hold_boost_7
W=10
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5460 480 0 0 {name=dummy_right_hold_boost_0
W=10
L=5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 720 0 0 {name=dummy_left_boost_0
W=8
L=0.6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 720 0 0 {name=boost_0
W=8
L=0.6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 720 0 0 {name=boost_1
W=8
L=0.6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 720 0 0 {name=boost_2
W=8
L=0.6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 720 0 0 {name=boost_3
W=8
L=0.6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4420 720 0 0 {name=dummy_right_boost_0
W=8
L=0.6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 960 0 0 {name=dummy_left_boost_replica_0
W=8
L=0.6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2860 960 0 0 {name=boost_replica_0
W=8
L=0.6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3380 960 0 0 {name=boost_bias_0
W=8
L=0.6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 960 0 0 {name=dummy_right_boost_bias_0
W=8
L=0.6
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1200 0 0 {name=dummy_left_output_0
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 520 1200 0 0 {name=output_0
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1040 1200 0 0 {name=output_1
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1560 1200 0 0 {name=output_2
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2080 1200 0 0 {name=output_3
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2600 1200 0 0 {name=replica_0
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3120 1200 0 0 {name=replica_1
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3640 1200 0 0 {name=output_4
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4160 1200 0 0 {name=output_5
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4680 1200 0 0 {name=output_6
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5200 1200 0 0 {name=output_7
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5720 1200 0 0 {name=bias_replica_0
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 6240 1200 0 0 {name=dummy_right_bias_replica_0
W=7
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 1440 0 0 {name=dummy_left_load_diode_0
W=4
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 1440 0 0 {name=load_diode_0
W=4
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3380 1440 0 0 {name=load_0
W=4
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 1440 0 0 {name=dummy_right_load_0
W=4
L=20
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 1680 0 0 {name=dummy_left_output_sink_0
W=0.5
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 1680 0 0 {name=output_sink_0
W=0.5
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 1680 0 0 {name=output_sink_1
W=0.5
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3380 1680 0 0 {name=output_sink_2
W=0.5
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 1680 0 0 {name=output_sink_3
W=0.5
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4420 1680 0 0 {name=dummy_right_output_sink_0
W=0.5
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 1920 0 0 {name=dummy_left_replica_sink_0
W=0.5
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 1920 0 0 {name=replica_sink_0
W=0.5
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3380 1920 0 0 {name=boost_sink_0
W=0.5
L=14
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 1920 0 0 {name=dummy_right_boost_sink_0
W=0.5
L=14
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 2160 0 0 {name=dummy_left_hold_0
W=10
L=5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2340 2160 0 0 {name=hold_0
W=10
L=5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2860 2160 0 0 {name=hold_1
W=10
L=5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3380 2160 0 0 {name=hold_2
W=10
L=5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 2160 0 0 {name=hold_3
W=10
L=5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4420 2160 0 0 {name=dummy_right_hold_0
W=10
L=5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {iopin.sym} -400 -460 0 0 {name=p_avdd lab=AVDD}
C {iopin.sym} -400 -430 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p_in lab=IN}
C {opin.sym} -400 -370 0 0 {name=p_out lab=OUT}
C {ipin.sym} -400 -340 0 0 {name=p_vbn lab=VBN}
C {ipin.sym} -400 -310 0 0 {name=p_vcp lab=VCP}
C {lab_pin.sym} 1800 -240 0 0 {name=p1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1940 -210 0 1 {name=p2 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1940 -270 0 1 {name=p3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1940 -240 0 1 {name=p4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2320 -240 0 0 {name=p5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2460 -210 0 1 {name=p6 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2460 -270 0 1 {name=p7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2460 -240 0 1 {name=p8 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2840 -240 0 0 {name=p9 sig_type=std_logic lab=R}
C {lab_pin.sym} 2980 -210 0 1 {name=p10 sig_type=std_logic lab=G}
C {lab_pin.sym} 2980 -270 0 1 {name=p11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2980 -240 0 1 {name=p12 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3360 -240 0 0 {name=p13 sig_type=std_logic lab=R}
C {lab_pin.sym} 3500 -210 0 1 {name=p14 sig_type=std_logic lab=G}
C {lab_pin.sym} 3500 -270 0 1 {name=p15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3500 -240 0 1 {name=p16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3880 -240 0 0 {name=p17 sig_type=std_logic lab=IN}
C {lab_pin.sym} 4020 -210 0 1 {name=p18 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 4020 -270 0 1 {name=p19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 4020 -240 0 1 {name=p20 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4400 -240 0 0 {name=p21 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4540 -210 0 1 {name=p22 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4540 -270 0 1 {name=p23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4540 -240 0 1 {name=p24 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2320 0 0 0 {name=p25 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2460 30 0 1 {name=p26 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2460 -30 0 1 {name=p27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2460 0 0 1 {name=p28 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2840 0 0 0 {name=p29 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2980 30 0 1 {name=p30 sig_type=std_logic lab=TAIL_1}
C {lab_pin.sym} 2980 -30 0 1 {name=p31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2980 0 0 1 {name=p32 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3360 0 0 0 {name=p33 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3500 30 0 1 {name=p34 sig_type=std_logic lab=TAIL_2}
C {lab_pin.sym} 3500 -30 0 1 {name=p35 sig_type=std_logic lab=TAIL_1}
C {lab_pin.sym} 3500 0 0 1 {name=p36 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3880 0 0 0 {name=p37 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4020 30 0 1 {name=p38 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4020 -30 0 1 {name=p39 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4020 0 0 1 {name=p40 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2580 240 0 0 {name=p41 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2720 270 0 1 {name=p42 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2720 210 0 1 {name=p43 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2720 240 0 1 {name=p44 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3100 240 0 0 {name=p45 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3240 270 0 1 {name=p46 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3240 210 0 1 {name=p47 sig_type=std_logic lab=TAIL_2}
C {lab_pin.sym} 3240 240 0 1 {name=p48 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3620 240 0 0 {name=p49 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3760 270 0 1 {name=p50 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3760 210 0 1 {name=p51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3760 240 0 1 {name=p52 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 760 480 0 0 {name=p53 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 900 510 0 1 {name=p54 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 900 450 0 1 {name=p55 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 900 480 0 1 {name=p56 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1280 480 0 0 {name=p57 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1420 510 0 1 {name=p58 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1420 450 0 1 {name=p59 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1420 480 0 1 {name=p60 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1800 480 0 0 {name=p61 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1940 510 0 1 {name=p62 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1940 450 0 1 {name=p63 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1940 480 0 1 {name=p64 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2320 480 0 0 {name=p65 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2460 510 0 1 {name=p66 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2460 450 0 1 {name=p67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2460 480 0 1 {name=p68 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2840 480 0 0 {name=p69 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2980 510 0 1 {name=p70 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2980 450 0 1 {name=p71 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2980 480 0 1 {name=p72 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3360 480 0 0 {name=p73 sig_type=std_logic lab=GB}
C {lab_pin.sym} 3500 510 0 1 {name=p74 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3500 450 0 1 {name=p75 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3500 480 0 1 {name=p76 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3880 480 0 0 {name=p77 sig_type=std_logic lab=GB}
C {lab_pin.sym} 4020 510 0 1 {name=p78 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4020 450 0 1 {name=p79 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4020 480 0 1 {name=p80 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4400 480 0 0 {name=p81 sig_type=std_logic lab=GB}
C {lab_pin.sym} 4540 510 0 1 {name=p82 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4540 450 0 1 {name=p83 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4540 480 0 1 {name=p84 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4920 480 0 0 {name=p85 sig_type=std_logic lab=GB}
C {lab_pin.sym} 5060 510 0 1 {name=p86 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5060 450 0 1 {name=p87 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5060 480 0 1 {name=p88 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5440 480 0 0 {name=p89 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5580 510 0 1 {name=p90 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5580 450 0 1 {name=p91 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5580 480 0 1 {name=p92 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1800 720 0 0 {name=p93 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1940 750 0 1 {name=p94 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1940 690 0 1 {name=p95 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1940 720 0 1 {name=p96 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2320 720 0 0 {name=p97 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2460 750 0 1 {name=p98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 690 0 1 {name=p99 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2460 720 0 1 {name=p100 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2840 720 0 0 {name=p101 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2980 750 0 1 {name=p102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 690 0 1 {name=p103 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2980 720 0 1 {name=p104 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3360 720 0 0 {name=p105 sig_type=std_logic lab=GB}
C {lab_pin.sym} 3500 750 0 1 {name=p106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 690 0 1 {name=p107 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3500 720 0 1 {name=p108 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3880 720 0 0 {name=p109 sig_type=std_logic lab=GB}
C {lab_pin.sym} 4020 750 0 1 {name=p110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 690 0 1 {name=p111 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4020 720 0 1 {name=p112 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4400 720 0 0 {name=p113 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4540 750 0 1 {name=p114 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4540 690 0 1 {name=p115 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4540 720 0 1 {name=p116 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2320 960 0 0 {name=p117 sig_type=std_logic lab=R}
C {lab_pin.sym} 2460 990 0 1 {name=p118 sig_type=std_logic lab=R}
C {lab_pin.sym} 2460 930 0 1 {name=p119 sig_type=std_logic lab=R}
C {lab_pin.sym} 2460 960 0 1 {name=p120 sig_type=std_logic lab=R}
C {lab_pin.sym} 2840 960 0 0 {name=p121 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2980 990 0 1 {name=p122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 930 0 1 {name=p123 sig_type=std_logic lab=R}
C {lab_pin.sym} 2980 960 0 1 {name=p124 sig_type=std_logic lab=R}
C {lab_pin.sym} 3360 960 0 0 {name=p125 sig_type=std_logic lab=GB}
C {lab_pin.sym} 3500 990 0 1 {name=p126 sig_type=std_logic lab=GB}
C {lab_pin.sym} 3500 930 0 1 {name=p127 sig_type=std_logic lab=RB}
C {lab_pin.sym} 3500 960 0 1 {name=p128 sig_type=std_logic lab=R}
C {lab_pin.sym} 3880 960 0 0 {name=p129 sig_type=std_logic lab=R}
C {lab_pin.sym} 4020 990 0 1 {name=p130 sig_type=std_logic lab=R}
C {lab_pin.sym} 4020 930 0 1 {name=p131 sig_type=std_logic lab=R}
C {lab_pin.sym} 4020 960 0 1 {name=p132 sig_type=std_logic lab=R}
C {lab_pin.sym} -20 1200 0 0 {name=p133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1230 0 1 {name=p134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1170 0 1 {name=p135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1200 0 1 {name=p136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1200 0 0 {name=p137 sig_type=std_logic lab=G}
C {lab_pin.sym} 640 1230 0 1 {name=p138 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 640 1170 0 1 {name=p139 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 1200 0 1 {name=p140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1200 0 0 {name=p141 sig_type=std_logic lab=G}
C {lab_pin.sym} 1160 1230 0 1 {name=p142 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1160 1170 0 1 {name=p143 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1160 1200 0 1 {name=p144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 1200 0 0 {name=p145 sig_type=std_logic lab=G}
C {lab_pin.sym} 1680 1230 0 1 {name=p146 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1680 1170 0 1 {name=p147 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1680 1200 0 1 {name=p148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 1200 0 0 {name=p149 sig_type=std_logic lab=G}
C {lab_pin.sym} 2200 1230 0 1 {name=p150 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2200 1170 0 1 {name=p151 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2200 1200 0 1 {name=p152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 1200 0 0 {name=p153 sig_type=std_logic lab=G}
C {lab_pin.sym} 2720 1230 0 1 {name=p154 sig_type=std_logic lab=R}
C {lab_pin.sym} 2720 1170 0 1 {name=p155 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2720 1200 0 1 {name=p156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3100 1200 0 0 {name=p157 sig_type=std_logic lab=G}
C {lab_pin.sym} 3240 1230 0 1 {name=p158 sig_type=std_logic lab=R}
C {lab_pin.sym} 3240 1170 0 1 {name=p159 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3240 1200 0 1 {name=p160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 1200 0 0 {name=p161 sig_type=std_logic lab=G}
C {lab_pin.sym} 3760 1230 0 1 {name=p162 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3760 1170 0 1 {name=p163 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3760 1200 0 1 {name=p164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4140 1200 0 0 {name=p165 sig_type=std_logic lab=G}
C {lab_pin.sym} 4280 1230 0 1 {name=p166 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4280 1170 0 1 {name=p167 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4280 1200 0 1 {name=p168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4660 1200 0 0 {name=p169 sig_type=std_logic lab=G}
C {lab_pin.sym} 4800 1230 0 1 {name=p170 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4800 1170 0 1 {name=p171 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4800 1200 0 1 {name=p172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5180 1200 0 0 {name=p173 sig_type=std_logic lab=G}
C {lab_pin.sym} 5320 1230 0 1 {name=p174 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 5320 1170 0 1 {name=p175 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5320 1200 0 1 {name=p176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5700 1200 0 0 {name=p177 sig_type=std_logic lab=G}
C {lab_pin.sym} 5840 1230 0 1 {name=p178 sig_type=std_logic lab=RB}
C {lab_pin.sym} 5840 1170 0 1 {name=p179 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 5840 1200 0 1 {name=p180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6220 1200 0 0 {name=p181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6360 1230 0 1 {name=p182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6360 1170 0 1 {name=p183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6360 1200 0 1 {name=p184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1440 0 0 {name=p185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 1470 0 1 {name=p186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 1410 0 1 {name=p187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 1440 0 1 {name=p188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 1440 0 0 {name=p189 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2980 1470 0 1 {name=p190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 1410 0 1 {name=p191 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2980 1440 0 1 {name=p192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 1440 0 0 {name=p193 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 3500 1470 0 1 {name=p194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 1410 0 1 {name=p195 sig_type=std_logic lab=G}
C {lab_pin.sym} 3500 1440 0 1 {name=p196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 1440 0 0 {name=p197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1470 0 1 {name=p198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1410 0 1 {name=p199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1440 0 1 {name=p200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 1680 0 0 {name=p201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 1710 0 1 {name=p202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 1650 0 1 {name=p203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 1680 0 1 {name=p204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1680 0 0 {name=p205 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2460 1710 0 1 {name=p206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 1650 0 1 {name=p207 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2460 1680 0 1 {name=p208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 1680 0 0 {name=p209 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2980 1710 0 1 {name=p210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 1650 0 1 {name=p211 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2980 1680 0 1 {name=p212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 1680 0 0 {name=p213 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3500 1710 0 1 {name=p214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 1650 0 1 {name=p215 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3500 1680 0 1 {name=p216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 1680 0 0 {name=p217 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4020 1710 0 1 {name=p218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1650 0 1 {name=p219 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4020 1680 0 1 {name=p220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4400 1680 0 0 {name=p221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4540 1710 0 1 {name=p222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4540 1650 0 1 {name=p223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4540 1680 0 1 {name=p224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1920 0 0 {name=p225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 1950 0 1 {name=p226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 1890 0 1 {name=p227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 1920 0 1 {name=p228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 1920 0 0 {name=p229 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2980 1950 0 1 {name=p230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 1890 0 1 {name=p231 sig_type=std_logic lab=R}
C {lab_pin.sym} 2980 1920 0 1 {name=p232 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 1920 0 0 {name=p233 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3500 1950 0 1 {name=p234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 1890 0 1 {name=p235 sig_type=std_logic lab=GB}
C {lab_pin.sym} 3500 1920 0 1 {name=p236 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 1920 0 0 {name=p237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1950 0 1 {name=p238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1890 0 1 {name=p239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1920 0 1 {name=p240 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 2160 0 0 {name=p241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 2190 0 1 {name=p242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 2130 0 1 {name=p243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 2160 0 1 {name=p244 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 2160 0 0 {name=p245 sig_type=std_logic lab=G}
C {lab_pin.sym} 2460 2190 0 1 {name=p246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 2130 0 1 {name=p247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 2160 0 1 {name=p248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2840 2160 0 0 {name=p249 sig_type=std_logic lab=G}
C {lab_pin.sym} 2980 2190 0 1 {name=p250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 2130 0 1 {name=p251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 2160 0 1 {name=p252 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 2160 0 0 {name=p253 sig_type=std_logic lab=G}
C {lab_pin.sym} 3500 2190 0 1 {name=p254 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 2130 0 1 {name=p255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 2160 0 1 {name=p256 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3880 2160 0 0 {name=p257 sig_type=std_logic lab=G}
C {lab_pin.sym} 4020 2190 0 1 {name=p258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 2130 0 1 {name=p259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 2160 0 1 {name=p260 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4400 2160 0 0 {name=p261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4540 2190 0 1 {name=p262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4540 2130 0 1 {name=p263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4540 2160 0 1 {name=p264 sig_type=std_logic lab=VSS}
