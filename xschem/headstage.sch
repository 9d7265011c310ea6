v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -800 0 -420 0 {lab=IN}
N -420 -260 -420 0 {lab=IN}
N -420 0 -420 240 {lab=IN}
N -180 -220 -180 0 {lab=G}
N -180 0 0 0 {lab=G}
N 0 0 80 0 {lab=G}
N 0 0 0 340 {lab=G}
N 0 340 80 340 {lab=G}
N 320 0 400 0 {lab=Y}
N 400 0 520 0 {lab=Y}
N 400 0 400 340 {lab=Y}
N 320 340 400 340 {lab=Y}
N 760 0 880 0 {lab=OUT}
N 880 0 1280 0 {lab=OUT}
N -180 -260 880 -260 {lab=OUT}
N 880 -260 880 0 {lab=OUT}
N 880 0 880 240 {lab=OUT}
N 880 240 960 240 {lab=OUT}
N 320 -480 880 -480 {lab=OUT}
N 880 -480 880 -260 {lab=OUT}
N -180 -300 -40 -300 {lab=OUT540}
N -40 -300 -40 -480 {lab=OUT540}
N -40 -480 80 -480 {lab=OUT540}
N -40 -480 -40 -800 {lab=OUT540}
N -40 -800 80 -800 {lab=OUT540}
T {Cs 1 pF, IN to G} -400 -150 0 0 0.3 0.3 {}
T {Cf 60 fF + 540 fF} -400 -125 0 0 0.3 0.3 {}
T {S1} 140 430 0 0 0.4 0.4 {}
T {S3} 580 130 0 0 0.4 0.4 {}
T {S2b} 1020 370 0 0 0.4 0.4 {}
T {S2a} -600 330 0 0 0.4 0.4 {}
T {Cf540 on OUT while RANGE is high} 340 -560 0 0 0.3 0.3 {}
T {Cf540 on VREF while RANGE is low} 340 -880 0 0 0.3 0.3 {}
C {cascode_inverter.sym} 200 0 0 0 {name=xinverter}
C {lab_pin.sym} 80 -40 0 0 {name=l1 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 80 40 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 200 -100 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 200 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {mim_array.sym} -300 -260 2 1 {name=xcap}
C {lab_pin.sym} -300 -360 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {iopin.sym} -800 0 0 1 {name=p_in lab=IN}
C {compensated_switch_p.sym} 200 340 0 0 {name=xs1}
C {lab_pin.sym} 80 300 0 0 {name=l6 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 80 380 0 0 {name=l7 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 200 240 0 1 {name=l8 sig_type=std_logic lab=AVDD}
C {compensated_switch_tg.sym} 640 0 0 0 {name=xs3}
C {lab_pin.sym} 520 -40 0 0 {name=l9 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} 520 40 0 0 {name=l10 sig_type=std_logic lab=PHI3B}
C {lab_pin.sym} 640 -100 0 1 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {opin.sym} 1280 0 0 0 {name=p_out lab=OUT}
C {compensated_switch_tg.sym} 1080 240 0 0 {name=xs2b}
C {lab_pin.sym} 960 200 0 0 {name=l13 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 960 280 0 0 {name=l14 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1200 240 0 1 {name=l15 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1080 140 0 1 {name=l16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1080 340 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {compensated_switch_pwell.sym} -540 240 0 0 {name=xs2a}
C {lab_pin.sym} -660 240 0 0 {name=l18 sig_type=std_logic lab=VCMD}
C {lab_pin.sym} -660 200 0 0 {name=l19 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -660 280 0 0 {name=l20 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} -540 140 0 1 {name=l21 sig_type=std_logic lab=AVDD}
C {compensated_switch_tg.sym} 200 -480 0 0 {name=xrange_out}
C {lab_pin.sym} 80 -520 0 0 {name=l22 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 80 -440 0 0 {name=l23 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 200 -580 0 1 {name=l24 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 200 -380 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {compensated_switch_tg.sym} 200 -800 0 0 {name=xrange_ref}
C {lab_pin.sym} 80 -840 0 0 {name=l26 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 80 -760 0 0 {name=l27 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 320 -800 0 1 {name=l28 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 200 -900 0 1 {name=l29 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 200 -700 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -80 0 0 0 {name=l31 sig_type=std_logic lab=G}
C {lab_wire.sym} 480 0 0 0 {name=l32 sig_type=std_logic lab=Y}
C {lab_wire.sym} -80 -300 0 0 {name=l33 sig_type=std_logic lab=OUT540}
C {iopin.sym} -800 -1000 0 1 {name=p_avdd lab=AVDD}
C {iopin.sym} -800 -970 0 1 {name=p_vss lab=VSS}
C {ipin.sym} -800 -940 0 0 {name=p_vcmd lab=VCMD}
C {ipin.sym} -800 -910 0 0 {name=p_vref lab=VREF}
C {ipin.sym} -800 -880 0 0 {name=p_vbn lab=VBN}
C {ipin.sym} -800 -850 0 0 {name=p_vcp lab=VCP}
C {ipin.sym} -800 -820 0 0 {name=p_range lab=RANGE}
C {ipin.sym} -800 -790 0 0 {name=p_rangeb lab=RANGEB}
C {ipin.sym} -800 -760 0 0 {name=p_phi1 lab=PHI1}
C {ipin.sym} -800 -730 0 0 {name=p_phi1b lab=PHI1B}
C {ipin.sym} -800 -700 0 0 {name=p_phi2 lab=PHI2}
C {ipin.sym} -800 -670 0 0 {name=p_phi2b lab=PHI2B}
C {ipin.sym} -800 -640 0 0 {name=p_phi3 lab=PHI3}
C {ipin.sym} -800 -610 0 0 {name=p_phi3b lab=PHI3B}
