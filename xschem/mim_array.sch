v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -30 0 -70 {lab=VSS}
N 0 30 0 70 {lab=VSS}
N 320 -30 320 -70 {lab=VSS}
N 320 30 320 70 {lab=VSS}
N 640 -30 640 -70 {lab=VSS}
N 640 30 640 70 {lab=VSS}
N 960 -30 960 -70 {lab=VSS}
N 960 30 960 70 {lab=VSS}
N 1280 -30 1280 -70 {lab=VSS}
N 1280 30 1280 70 {lab=VSS}
N 0 330 0 290 {lab=VSS}
N 0 390 0 430 {lab=VSS}
N 320 330 320 290 {lab=G}
N 320 390 320 430 {lab=IN}
N 640 330 640 290 {lab=IN}
N 640 390 640 430 {lab=IN}
N 960 330 960 290 {lab=G}
N 960 390 960 430 {lab=IN}
N 1280 330 1280 290 {lab=VSS}
N 1280 390 1280 430 {lab=VSS}
N 0 690 0 650 {lab=VSS}
N 0 750 0 790 {lab=VSS}
N 320 690 320 650 {lab=OUT540}
N 320 750 320 790 {lab=IN}
N 640 690 640 650 {lab=OUT}
N 640 750 640 790 {lab=IN}
N 960 690 960 650 {lab=OUT540}
N 960 750 960 790 {lab=IN}
N 1280 690 1280 650 {lab=VSS}
N 1280 750 1280 790 {lab=VSS}
N 0 1050 0 1010 {lab=VSS}
N 0 1110 0 1150 {lab=VSS}
N 320 1050 320 1010 {lab=G}
N 320 1110 320 1150 {lab=IN}
N 640 1050 640 1010 {lab=IN}
N 640 1110 640 1150 {lab=IN}
N 960 1050 960 1010 {lab=G}
N 960 1110 960 1150 {lab=IN}
N 1280 1050 1280 1010 {lab=VSS}
N 1280 1110 1280 1150 {lab=VSS}
N 0 1410 0 1370 {lab=VSS}
N 0 1470 0 1510 {lab=VSS}
N 320 1410 320 1370 {lab=VSS}
N 320 1470 320 1510 {lab=VSS}
N 640 1410 640 1370 {lab=VSS}
N 640 1470 640 1510 {lab=VSS}
N 960 1410 960 1370 {lab=VSS}
N 960 1470 960 1510 {lab=VSS}
N 1280 1410 1280 1370 {lab=VSS}
N 1280 1470 1280 1510 {lab=VSS}
T {mim_array} -100 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=dummy_0_0
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=dummy_0_1
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=dummy_0_2
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=dummy_0_3
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=dummy_0_4
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 360 0 0 {name=dummy_1_0
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 360 0 0 {name=cs_1_1
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 360 0 0 {name=dummy_1_2
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 360 0 0 {name=cs_1_3
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 360 0 0 {name=dummy_1_4
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=dummy_2_0
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 720 0 0 {name=cf540_2_1
model=cap_mim_m3_1
W=11.47
L=11.47
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 720 0 0 {name=cf60_2_2
model=cap_mim_m3_1
W=5.33
L=5.33
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 720 0 0 {name=cf540_2_3
model=cap_mim_m3_1
W=11.47
L=11.47
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 720 0 0 {name=dummy_2_4
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1080 0 0 {name=dummy_3_0
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1080 0 0 {name=cs_3_1
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1080 0 0 {name=dummy_3_2
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1080 0 0 {name=cs_3_3
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1080 0 0 {name=dummy_3_4
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=dummy_4_0
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1440 0 0 {name=dummy_4_1
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1440 0 0 {name=dummy_4_2
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1440 0 0 {name=dummy_4_3
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1440 0 0 {name=dummy_4_4
model=cap_mim_m3_1
W=11.03
L=11.03
MF=1
spiceprefix=X
}
C {iopin.sym} -300 -240 0 0 {name=p_in lab=IN}
C {iopin.sym} -300 -210 0 0 {name=p_g lab=G}
C {iopin.sym} -300 -180 0 0 {name=p_out lab=OUT}
C {iopin.sym} -300 -150 0 0 {name=p_out540 lab=OUT540}
C {iopin.sym} -300 -120 0 0 {name=p_vss lab=VSS}
C {lab_pin.sym} 0 -70 1 0 {name=p1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 70 3 0 {name=p2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -70 1 0 {name=p3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 70 3 0 {name=p4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -70 1 0 {name=p5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 70 3 0 {name=p6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -70 1 0 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 70 3 0 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -70 1 0 {name=p9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 70 3 0 {name=p10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 290 1 0 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 430 3 0 {name=p12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 290 1 0 {name=p13 sig_type=std_logic lab=G}
C {lab_pin.sym} 320 430 3 0 {name=p14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 290 1 0 {name=p15 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 430 3 0 {name=p16 sig_type=std_logic lab=IN}
C {lab_pin.sym} 960 290 1 0 {name=p17 sig_type=std_logic lab=G}
C {lab_pin.sym} 960 430 3 0 {name=p18 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1280 290 1 0 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 430 3 0 {name=p20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 650 1 0 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 790 3 0 {name=p22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 650 1 0 {name=p23 sig_type=std_logic lab=OUT540}
C {lab_pin.sym} 320 790 3 0 {name=p24 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 650 1 0 {name=p25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 640 790 3 0 {name=p26 sig_type=std_logic lab=IN}
C {lab_pin.sym} 960 650 1 0 {name=p27 sig_type=std_logic lab=OUT540}
C {lab_pin.sym} 960 790 3 0 {name=p28 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1280 650 1 0 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 790 3 0 {name=p30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1010 1 0 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1150 3 0 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1010 1 0 {name=p33 sig_type=std_logic lab=G}
C {lab_pin.sym} 320 1150 3 0 {name=p34 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 1010 1 0 {name=p35 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 1150 3 0 {name=p36 sig_type=std_logic lab=IN}
C {lab_pin.sym} 960 1010 1 0 {name=p37 sig_type=std_logic lab=G}
C {lab_pin.sym} 960 1150 3 0 {name=p38 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1280 1010 1 0 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1150 3 0 {name=p40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1370 1 0 {name=p41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1510 3 0 {name=p42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1370 1 0 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1510 3 0 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1370 1 0 {name=p45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1510 3 0 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1370 1 0 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1510 3 0 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1370 1 0 {name=p49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1510 3 0 {name=p50 sig_type=std_logic lab=VSS}
