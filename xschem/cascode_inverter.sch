v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 1340 -210 1440 -210 {lab=Y}
N 1340 -270 1440 -270 {lab=P1}
N 1340 -240 1440 -240 {lab=AVDD}
N 3540 -210 3640 -210 {lab=Y}
N 3540 -270 3640 -270 {lab=P1}
N 3540 -240 3640 -240 {lab=AVDD}
N 1780 -210 1880 -210 {lab=P1}
N 1780 -270 1880 -270 {lab=AVDD}
N 1780 -240 1880 -240 {lab=AVDD}
N 2220 -210 2320 -210 {lab=P1}
N 2220 -270 2320 -270 {lab=AVDD}
N 2220 -240 2320 -240 {lab=AVDD}
N 2660 -210 2760 -210 {lab=P1}
N 2660 -270 2760 -270 {lab=AVDD}
N 2660 -240 2760 -240 {lab=AVDD}
N 3100 -210 3200 -210 {lab=P1}
N 3100 -270 3200 -270 {lab=AVDD}
N 3100 -240 3200 -240 {lab=AVDD}
N 900 -210 1000 -210 {lab=AVDD}
N 900 -270 1000 -270 {lab=AVDD}
N 900 -240 1000 -240 {lab=AVDD}
N 3980 -210 4080 -210 {lab=AVDD}
N 3980 -270 4080 -270 {lab=AVDD}
N 3980 -240 4080 -240 {lab=AVDD}
N 460 -30 560 -30 {lab=Y}
N 460 30 560 30 {lab=N1}
N 460 0 560 0 {lab=VSS}
N 900 -30 1000 -30 {lab=Y}
N 900 30 1000 30 {lab=N1}
N 900 0 1000 0 {lab=VSS}
N 1340 -30 1440 -30 {lab=Y}
N 1340 30 1440 30 {lab=N1}
N 1340 0 1440 0 {lab=VSS}
N 1780 -30 1880 -30 {lab=Y}
N 1780 30 1880 30 {lab=N1}
N 1780 0 1880 0 {lab=VSS}
N 2220 -30 2320 -30 {lab=Y}
N 2220 30 2320 30 {lab=N1}
N 2220 0 2320 0 {lab=VSS}
N 2660 -30 2760 -30 {lab=Y}
N 2660 30 2760 30 {lab=N1}
N 2660 0 2760 0 {lab=VSS}
N 3100 -30 3200 -30 {lab=Y}
N 3100 30 3200 30 {lab=N1}
N 3100 0 3200 0 {lab=VSS}
N 3540 -30 3640 -30 {lab=Y}
N 3540 30 3640 30 {lab=N1}
N 3540 0 3640 0 {lab=VSS}
N 3980 -30 4080 -30 {lab=Y}
N 3980 30 4080 30 {lab=N1}
N 3980 0 4080 0 {lab=VSS}
N 4420 -30 4520 -30 {lab=Y}
N 4420 30 4520 30 {lab=N1}
N 4420 0 4520 0 {lab=VSS}
N 20 -30 120 -30 {lab=VSS}
N 20 30 120 30 {lab=VSS}
N 20 0 120 0 {lab=VSS}
N 4860 -30 4960 -30 {lab=VSS}
N 4860 30 4960 30 {lab=VSS}
N 4860 0 4960 0 {lab=VSS}
N 460 210 560 210 {lab=N1}
N 460 270 560 270 {lab=VSS}
N 460 240 560 240 {lab=VSS}
N 900 210 1000 210 {lab=N1}
N 900 270 1000 270 {lab=VSS}
N 900 240 1000 240 {lab=VSS}
N 1340 210 1440 210 {lab=N1}
N 1340 270 1440 270 {lab=VSS}
N 1340 240 1440 240 {lab=VSS}
N 1780 210 1880 210 {lab=N1}
N 1780 270 1880 270 {lab=VSS}
N 1780 240 1880 240 {lab=VSS}
N 2220 210 2320 210 {lab=N1}
N 2220 270 2320 270 {lab=VSS}
N 2220 240 2320 240 {lab=VSS}
N 2660 210 2760 210 {lab=N1}
N 2660 270 2760 270 {lab=VSS}
N 2660 240 2760 240 {lab=VSS}
N 3100 210 3200 210 {lab=N1}
N 3100 270 3200 270 {lab=VSS}
N 3100 240 3200 240 {lab=VSS}
N 3540 210 3640 210 {lab=N1}
N 3540 270 3640 270 {lab=VSS}
N 3540 240 3640 240 {lab=VSS}
N 3980 210 4080 210 {lab=N1}
N 3980 270 4080 270 {lab=VSS}
N 3980 240 4080 240 {lab=VSS}
N 4420 210 4520 210 {lab=N1}
N 4420 270 4520 270 {lab=VSS}
N 4420 240 4520 240 {lab=VSS}
N 20 210 120 210 {lab=VSS}
N 20 270 120 270 {lab=VSS}
N 20 240 120 240 {lab=VSS}
N 4860 210 4960 210 {lab=VSS}
N 4860 270 4960 270 {lab=VSS}
N 4860 240 4960 240 {lab=VSS}
T {inverter_p} -100 -350 0 0 0.4 0.4 {}
T {inverter_n} -100 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -240 0 0 {name=cascode_0
W=10
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3520 -240 0 0 {name=cascode_1
W=10
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -240 0 0 {name=input_0
W=10
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -240 0 0 {name=input_1
W=10
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 -240 0 0 {name=input_2
W=10
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 -240 0 0 {name=input_3
W=10
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -240 0 0 {name=dummy_left_cascode_0
W=10
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3960 -240 0 0 {name=dummy_right_cascode_0
W=10
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 440 0 0 0 {name=source_cascode_0
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 880 0 0 0 {name=source_cascode_1
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1320 0 0 0 {name=source_cascode_2
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1760 0 0 0 {name=source_cascode_3
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2200 0 0 0 {name=source_cascode_4
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2640 0 0 0 {name=source_cascode_5
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3080 0 0 0 {name=source_cascode_6
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3520 0 0 0 {name=source_cascode_7
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3960 0 0 0 {name=source_cascode_8
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4400 0 0 0 {name=source_cascode_9
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=dummy_left_source_cascode_0
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4840 0 0 0 {name=dummy_right_source_cascode_0
W=1
L=0.9
nf=1
mult=1
model=nfet_03v3_nvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 240 0 0 {name=source_0
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 240 0 0 {name=source_1
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 240 0 0 {name=source_2
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 240 0 0 {name=source_3
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 240 0 0 {name=source_4
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 240 0 0 {name=source_5
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 240 0 0 {name=source_6
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3520 240 0 0 {name=source_7
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3960 240 0 0 {name=source_8
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 240 0 0 {name=source_9
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=dummy_left_source_0
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4840 240 0 0 {name=dummy_right_source_0
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {iopin.sym} -200 -460 0 0 {name=p_avdd lab=AVDD}
C {iopin.sym} -200 -430 0 0 {name=p_vss lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p_g lab=G}
C {opin.sym} -200 -370 0 0 {name=p_y lab=Y}
C {ipin.sym} -200 -340 0 0 {name=p_vbn lab=VBN}
C {ipin.sym} -200 -310 0 0 {name=p_vcp lab=VCP}
C {lab_pin.sym} 1300 -240 0 0 {name=p1 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1440 -210 0 1 {name=p2 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1440 -270 0 1 {name=p3 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1440 -240 0 1 {name=p4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3500 -240 0 0 {name=p5 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3640 -210 0 1 {name=p6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3640 -270 0 1 {name=p7 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3640 -240 0 1 {name=p8 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1740 -240 0 0 {name=p9 sig_type=std_logic lab=G}
C {lab_pin.sym} 1880 -210 0 1 {name=p10 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1880 -270 0 1 {name=p11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1880 -240 0 1 {name=p12 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2180 -240 0 0 {name=p13 sig_type=std_logic lab=G}
C {lab_pin.sym} 2320 -210 0 1 {name=p14 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2320 -270 0 1 {name=p15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2320 -240 0 1 {name=p16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2620 -240 0 0 {name=p17 sig_type=std_logic lab=G}
C {lab_pin.sym} 2760 -210 0 1 {name=p18 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2760 -270 0 1 {name=p19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2760 -240 0 1 {name=p20 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3060 -240 0 0 {name=p21 sig_type=std_logic lab=G}
C {lab_pin.sym} 3200 -210 0 1 {name=p22 sig_type=std_logic lab=P1}
C {lab_pin.sym} 3200 -270 0 1 {name=p23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3200 -240 0 1 {name=p24 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 860 -240 0 0 {name=p25 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1000 -210 0 1 {name=p26 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1000 -270 0 1 {name=p27 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1000 -240 0 1 {name=p28 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3940 -240 0 0 {name=p29 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4080 -210 0 1 {name=p30 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4080 -270 0 1 {name=p31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 4080 -240 0 1 {name=p32 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 0 0 0 {name=p33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 560 -30 0 1 {name=p34 sig_type=std_logic lab=Y}
C {lab_pin.sym} 560 30 0 1 {name=p35 sig_type=std_logic lab=N1}
C {lab_pin.sym} 560 0 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=p37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1000 -30 0 1 {name=p38 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1000 30 0 1 {name=p39 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1000 0 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 0 0 0 {name=p41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 -30 0 1 {name=p42 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1440 30 0 1 {name=p43 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1440 0 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 0 0 0 {name=p45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1880 -30 0 1 {name=p46 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1880 30 0 1 {name=p47 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1880 0 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 0 0 0 {name=p49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320 -30 0 1 {name=p50 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2320 30 0 1 {name=p51 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2320 0 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 0 0 0 {name=p53 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2760 -30 0 1 {name=p54 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2760 30 0 1 {name=p55 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2760 0 0 1 {name=p56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 0 0 0 {name=p57 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3200 -30 0 1 {name=p58 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3200 30 0 1 {name=p59 sig_type=std_logic lab=N1}
C {lab_pin.sym} 3200 0 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 0 0 0 {name=p61 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3640 -30 0 1 {name=p62 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3640 30 0 1 {name=p63 sig_type=std_logic lab=N1}
C {lab_pin.sym} 3640 0 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3940 0 0 0 {name=p65 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4080 -30 0 1 {name=p66 sig_type=std_logic lab=Y}
C {lab_pin.sym} 4080 30 0 1 {name=p67 sig_type=std_logic lab=N1}
C {lab_pin.sym} 4080 0 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4380 0 0 0 {name=p69 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4520 -30 0 1 {name=p70 sig_type=std_logic lab=Y}
C {lab_pin.sym} 4520 30 0 1 {name=p71 sig_type=std_logic lab=N1}
C {lab_pin.sym} 4520 0 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=p73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -30 0 1 {name=p74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 30 0 1 {name=p75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 0 0 0 {name=p77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 -30 0 1 {name=p78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 30 0 1 {name=p79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 0 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 240 0 0 {name=p81 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 560 210 0 1 {name=p82 sig_type=std_logic lab=N1}
C {lab_pin.sym} 560 270 0 1 {name=p83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 240 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 240 0 0 {name=p85 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1000 210 0 1 {name=p86 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1000 270 0 1 {name=p87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 240 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 240 0 0 {name=p89 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 210 0 1 {name=p90 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1440 270 0 1 {name=p91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 240 0 1 {name=p92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 240 0 0 {name=p93 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1880 210 0 1 {name=p94 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1880 270 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 240 0 1 {name=p96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 240 0 0 {name=p97 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2320 210 0 1 {name=p98 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2320 270 0 1 {name=p99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 240 0 1 {name=p100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 240 0 0 {name=p101 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2760 210 0 1 {name=p102 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2760 270 0 1 {name=p103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2760 240 0 1 {name=p104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 240 0 0 {name=p105 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3200 210 0 1 {name=p106 sig_type=std_logic lab=N1}
C {lab_pin.sym} 3200 270 0 1 {name=p107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 240 0 1 {name=p108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 240 0 0 {name=p109 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3640 210 0 1 {name=p110 sig_type=std_logic lab=N1}
C {lab_pin.sym} 3640 270 0 1 {name=p111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3640 240 0 1 {name=p112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3940 240 0 0 {name=p113 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4080 210 0 1 {name=p114 sig_type=std_logic lab=N1}
C {lab_pin.sym} 4080 270 0 1 {name=p115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 240 0 1 {name=p116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4380 240 0 0 {name=p117 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4520 210 0 1 {name=p118 sig_type=std_logic lab=N1}
C {lab_pin.sym} 4520 270 0 1 {name=p119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 240 0 1 {name=p120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=p121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 210 0 1 {name=p122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 270 0 1 {name=p123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 240 0 1 {name=p124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 240 0 0 {name=p125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 210 0 1 {name=p126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 270 0 1 {name=p127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 240 0 1 {name=p128 sig_type=std_logic lab=VSS}
