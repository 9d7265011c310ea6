v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 540 -210 640 -210 {lab=cascode_bias_mid}
N 540 -270 640 -270 {lab=AVDD}
N 540 -240 640 -240 {lab=AVDD}
N 1060 -210 1160 -210 {lab=VCP}
N 1060 -270 1160 -270 {lab=cascode_bias_mid}
N 1060 -240 1160 -240 {lab=AVDD}
N 20 -210 120 -210 {lab=AVDD}
N 20 -270 120 -270 {lab=AVDD}
N 20 -240 120 -240 {lab=AVDD}
N 1580 -210 1680 -210 {lab=AVDD}
N 1580 -270 1680 -270 {lab=AVDD}
N 1580 -240 1680 -240 {lab=AVDD}
N 540 -30 640 -30 {lab=IBIAS}
N 540 30 640 30 {lab=reference_mid}
N 540 0 640 0 {lab=VSS}
N 1060 -30 1160 -30 {lab=VCP}
N 1060 30 1160 30 {lab=cascode_sink_mid}
N 1060 0 1160 0 {lab=VSS}
N 20 -30 120 -30 {lab=VSS}
N 20 30 120 30 {lab=VSS}
N 20 0 120 0 {lab=VSS}
N 1580 -30 1680 -30 {lab=VSS}
N 1580 30 1680 30 {lab=VSS}
N 1580 0 1680 0 {lab=VSS}
N 540 210 640 210 {lab=reference_mid}
N 540 270 640 270 {lab=VSS}
N 540 240 640 240 {lab=VSS}
N 1060 210 1160 210 {lab=cascode_sink_mid}
N 1060 270 1160 270 {lab=VSS}
N 1060 240 1160 240 {lab=VSS}
N 20 210 120 210 {lab=VSS}
N 20 270 120 270 {lab=VSS}
N 20 240 120 240 {lab=VSS}
N 1580 210 1680 210 {lab=VSS}
N 1580 270 1680 270 {lab=VSS}
N 1580 240 1680 240 {lab=VSS}
T {mirror_p} -100 -350 0 0 0.4 0.4 {}
T {mirror_n} -100 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -240 0 0 {name=cascode_bias_top_0
W=0.5
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -240 0 0 {name=cascode_bias_diode_0
W=2
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=dummy_left_cascode_bias_top_0
W=0.5
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -240 0 0 {name=dummy_right_cascode_bias_diode_0
W=2
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 520 0 0 0 {name=reference_cascode_0
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1040 0 0 0 {name=cascode_bias_cascode_0
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=dummy_left_reference_cascode_0
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1560 0 0 0 {name=dummy_right_cascode_bias_cascode_0
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 240 0 0 {name=reference_0
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 240 0 0 {name=cascode_bias_0
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=dummy_left_reference_0
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 240 0 0 {name=dummy_right_cascode_bias_0
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {iopin.sym} -200 -460 0 0 {name=p_avdd lab=AVDD}
C {iopin.sym} -200 -430 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p_ibias lab=IBIAS}
C {opin.sym} -200 -370 0 0 {name=p_vcp lab=VCP}
C {lab_pin.sym} 500 -240 0 0 {name=p1 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 640 -210 0 1 {name=p2 sig_type=std_logic lab=cascode_bias_mid}
C {lab_pin.sym} 640 -270 0 1 {name=p3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 -240 0 1 {name=p4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1020 -240 0 0 {name=p5 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1160 -210 0 1 {name=p6 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1160 -270 0 1 {name=p7 sig_type=std_logic lab=cascode_bias_mid}
C {lab_pin.sym} 1160 -240 0 1 {name=p8 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 -240 0 0 {name=p9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 -210 0 1 {name=p10 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 -270 0 1 {name=p11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 120 -240 0 1 {name=p12 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1540 -240 0 0 {name=p13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1680 -210 0 1 {name=p14 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1680 -270 0 1 {name=p15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1680 -240 0 1 {name=p16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 500 0 0 0 {name=p17 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 640 -30 0 1 {name=p18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 640 30 0 1 {name=p19 sig_type=std_logic lab=reference_mid}
C {lab_pin.sym} 640 0 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=p21 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1160 -30 0 1 {name=p22 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1160 30 0 1 {name=p23 sig_type=std_logic lab=cascode_sink_mid}
C {lab_pin.sym} 1160 0 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=p25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -30 0 1 {name=p26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 30 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -30 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 30 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 0 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 240 0 0 {name=p33 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 640 210 0 1 {name=p34 sig_type=std_logic lab=reference_mid}
C {lab_pin.sym} 640 270 0 1 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 240 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 240 0 0 {name=p37 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1160 210 0 1 {name=p38 sig_type=std_logic lab=cascode_sink_mid}
C {lab_pin.sym} 1160 270 0 1 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 240 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=p41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 210 0 1 {name=p42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 270 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 240 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 240 0 0 {name=p45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 210 0 1 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 270 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 240 0 1 {name=p48 sig_type=std_logic lab=VSS}
