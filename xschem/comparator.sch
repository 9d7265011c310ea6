v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1240 -200 -1120 -200 {lab=VTH}
N -880 -200 -800 -200 {lab=PLATE}
N -1240 200 -1120 200 {lab=SIG}
N -880 200 -800 200 {lab=PLATE}
N -800 -200 -800 -40 {lab=PLATE}
N -800 -40 -800 200 {lab=PLATE}
N -800 -40 -680 -40 {lab=PLATE}
N -440 -40 -360 -40 {lab=G1}
N -360 -40 -240 -40 {lab=G1}
N -360 -40 -360 240 {lab=G1}
N -360 240 -240 240 {lab=G1}
N 0 -40 80 -40 {lab=Y1}
N 80 -40 80 240 {lab=Y1}
N 0 240 80 240 {lab=Y1}
N 80 -40 160 -40 {lab=Y1}
N 280 -40 320 -40 {lab=G2}
N 320 -40 360 -40 {lab=G2}
N 320 -40 320 240 {lab=G2}
N 320 240 360 240 {lab=G2}
N 600 -40 680 -40 {lab=Y2}
N 680 -40 680 240 {lab=Y2}
N 600 240 680 240 {lab=Y2}
N 680 -40 800 -40 {lab=Y2}
N 1000 0 1100 0 {lab=Q}
T {Comparator, upper (UP). Q fires when SIG rises past VTH.} -1200 -520 0 0 0.4 0.4 {}
T {plate on VTH during reset} -1090 -330 0 0 0.3 0.3 {}
T {plate on SIG while comparing} -1090 330 0 0 0.3 0.3 {}
T {Cs 200 fF, PLATE to G1} -660 -170 0 0 0.3 0.3 {}
T {Cc 9 fF, Y1 to G2} -660 -145 0 0 0.3 0.3 {}
T {first stage, 0.5 uA, auto-zeroed by its T-switch} -200 380 0 0 0.3 0.3 {}
T {second stage, 0.25 uA, auto-zeroed by its T-switch} 400 380 0 0 0.3 0.3 {}
T {latch on DVDD, blanked while BLANKB is low} 820 140 0 0 0.3 0.3 {}
C {compensated_switch_tg.sym} -1000 -200 0 0 {name=xplate_threshold}
C {ipin.sym} -1240 -200 0 0 {name=p_vth lab=VTH}
C {lab_pin.sym} -1120 -240 0 0 {name=l1 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -1120 -160 0 0 {name=l2 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} -1000 -300 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -1000 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {compensated_switch_tg.sym} -1000 200 0 0 {name=xplate_signal}
C {ipin.sym} -1240 200 0 0 {name=p_sig lab=SIG}
C {lab_pin.sym} -1120 160 0 0 {name=l5 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} -1120 240 0 0 {name=l6 sig_type=std_logic lab=PHI3B}
C {lab_pin.sym} -1000 100 0 1 {name=l7 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -1000 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -760 -40 0 0 {name=l9 sig_type=std_logic lab=PLATE}
C {comparator_capacitors.sym} -560 0 0 0 {name=xcapacitors}
C {lab_pin.sym} -680 40 0 0 {name=l10 sig_type=std_logic lab=Y1}
C {lab_pin.sym} -440 40 0 1 {name=l11 sig_type=std_logic lab=G2}
C {lab_pin.sym} -560 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -400 -40 0 0 {name=l13 sig_type=std_logic lab=G1}
C {comparator_first_stage.sym} -120 -40 0 0 {name=xfirst}
C {lab_pin.sym} -240 -80 0 0 {name=l14 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -240 0 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -120 -140 0 1 {name=l16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -120 60 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {compensated_switch_t.sym} -120 240 0 0 {name=xfirst_switch}
C {lab_pin.sym} -240 200 0 0 {name=l18 sig_type=std_logic lab=AZ1B}
C {lab_pin.sym} -240 280 0 0 {name=l19 sig_type=std_logic lab=AZ1}
C {lab_pin.sym} 0 200 0 1 {name=l20 sig_type=std_logic lab=AZ1OB}
C {lab_pin.sym} 0 280 0 1 {name=l21 sig_type=std_logic lab=SHUNT}
C {lab_pin.sym} -120 140 0 1 {name=l22 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -120 340 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -40 0 1 {name=l24 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 280 -40 0 0 {name=l25 sig_type=std_logic lab=G2}
C {comparator_second_stage.sym} 480 -40 0 0 {name=xsecond}
C {lab_pin.sym} 360 -80 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 360 0 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 -140 0 1 {name=l28 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 480 60 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {compensated_switch_t.sym} 480 240 0 0 {name=xsecond_switch}
C {lab_pin.sym} 360 200 0 0 {name=l30 sig_type=std_logic lab=AZ2B}
C {lab_pin.sym} 360 280 0 0 {name=l31 sig_type=std_logic lab=AZ2}
C {lab_pin.sym} 600 200 0 1 {name=l32 sig_type=std_logic lab=AZ1B}
C {lab_pin.sym} 600 280 0 1 {name=l33 sig_type=std_logic lab=SHUNT}
C {lab_pin.sym} 480 140 0 1 {name=l34 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 480 340 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 740 -40 0 0 {name=l36 sig_type=std_logic lab=Y2}
C {comparator_latch_rising.sym} 900 0 0 0 {name=xlatch}
C {lab_pin.sym} 800 0 0 0 {name=l37 sig_type=std_logic lab=BLANKB}
C {lab_pin.sym} 800 40 0 0 {name=l38 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 900 -100 0 1 {name=l39 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 900 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {opin.sym} 1100 0 0 0 {name=p_q lab=Q}
C {iopin.sym} -1240 -460 0 1 {name=p_avdd lab=AVDD}
C {iopin.sym} -1240 -430 0 1 {name=p_dvdd lab=DVDD}
C {iopin.sym} -1240 -400 0 1 {name=p_vss lab=VSS}
C {ipin.sym} -1240 -370 0 0 {name=p_vbn lab=VBN}
C {ipin.sym} -1240 -340 0 0 {name=p_vcp lab=VCP}
C {ipin.sym} -1240 -310 0 0 {name=p_phi2 lab=PHI2}
C {ipin.sym} -1240 -280 0 0 {name=p_phi2b lab=PHI2B}
C {ipin.sym} -1240 -250 0 0 {name=p_phi3 lab=PHI3}
C {ipin.sym} -1240 -220 0 0 {name=p_phi3b lab=PHI3B}
C {ipin.sym} -1240 -190 0 0 {name=p_az1 lab=AZ1}
C {ipin.sym} -1240 -160 0 0 {name=p_az1b lab=AZ1B}
C {ipin.sym} -1240 -130 0 0 {name=p_az1ob lab=AZ1OB}
C {ipin.sym} -1240 -100 0 0 {name=p_az2 lab=AZ2}
C {ipin.sym} -1240 -70 0 0 {name=p_az2b lab=AZ2B}
C {ipin.sym} -1240 -40 0 0 {name=p_shunt lab=SHUNT}
C {ipin.sym} -1240 -10 0 0 {name=p_blankb lab=BLANKB}
C {ipin.sym} -1240 20 0 0 {name=p_clrb lab=CLRB}
