v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -210 120 -210 {lab=A}
N 20 -270 120 -270 {lab=A}
N 20 -240 120 -240 {lab=AVDD}
N 460 -210 560 -210 {lab=B}
N 460 -270 560 -270 {lab=A}
N 460 -240 560 -240 {lab=AVDD}
N 900 -210 1000 -210 {lab=B}
N 900 -270 1000 -270 {lab=B}
N 900 -240 1000 -240 {lab=AVDD}
T {switch_p} -100 -350 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=main_0_dummy_source
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -240 0 0 {name=main_0
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -240 0 0 {name=main_0_dummy_drain
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {iopin.sym} -200 -460 0 0 {name=p_a lab=A}
C {iopin.sym} -200 -430 0 0 {name=p_b lab=B}
C {ipin.sym} -200 -400 0 0 {name=p_phi lab=PHI}
C {ipin.sym} -200 -370 0 0 {name=p_phib lab=PHIB}
C {iopin.sym} -200 -340 0 0 {name=p_avdd lab=AVDD}
C {lab_pin.sym} -20 -240 0 0 {name=p1 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 120 -210 0 1 {name=p2 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -270 0 1 {name=p3 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -240 0 1 {name=p4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 -240 0 0 {name=p5 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 560 -210 0 1 {name=p6 sig_type=std_logic lab=B}
C {lab_pin.sym} 560 -270 0 1 {name=p7 sig_type=std_logic lab=A}
C {lab_pin.sym} 560 -240 0 1 {name=p8 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 860 -240 0 0 {name=p9 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 1000 -210 0 1 {name=p10 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 -270 0 1 {name=p11 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 -240 0 1 {name=p12 sig_type=std_logic lab=AVDD}
