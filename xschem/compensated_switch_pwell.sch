v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 120 -30 {lab=A}
N 20 30 120 30 {lab=A}
N 20 0 120 0 {lab=A}
N 460 -30 560 -30 {lab=B}
N 460 30 560 30 {lab=A}
N 460 0 560 0 {lab=A}
N 900 -30 1000 -30 {lab=B}
N 900 30 1000 30 {lab=B}
N 900 0 1000 0 {lab=A}
T {switch_pwell, p-well on A inside a deep n-well on AVDD} -100 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=main_0_dummy_source
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=main_0
W=2
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=main_0_dummy_drain
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {iopin.sym} -200 -260 0 0 {name=p_a lab=A}
C {iopin.sym} -200 -230 0 0 {name=p_b lab=B}
C {ipin.sym} -200 -200 0 0 {name=p_phi lab=PHI}
C {ipin.sym} -200 -170 0 0 {name=p_phib lab=PHIB}
C {iopin.sym} -200 -140 0 0 {name=p_avdd lab=AVDD}
C {lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 120 -30 0 1 {name=p2 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 30 0 1 {name=p3 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 0 0 1 {name=p4 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 0 0 0 {name=p5 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 560 -30 0 1 {name=p6 sig_type=std_logic lab=B}
C {lab_pin.sym} 560 30 0 1 {name=p7 sig_type=std_logic lab=A}
C {lab_pin.sym} 560 0 0 1 {name=p8 sig_type=std_logic lab=A}
C {lab_pin.sym} 860 0 0 0 {name=p9 sig_type=std_logic lab=PHIB}
C {lab_pin.sym} 1000 -30 0 1 {name=p10 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 30 0 1 {name=p11 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 0 0 1 {name=p12 sig_type=std_logic lab=A}
