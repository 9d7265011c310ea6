v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -220 -520 -400 -520 {lab=OUT}
N -400 -520 -400 220 {lab=OUT}
N -400 220 -220 220 {lab=OUT}
N -400 -150 -500 -150 {lab=OUT}
T {Window comparator. UP fires when OUT rises past VTHP, DN when OUT falls past VTHN.} -700 -760 0 0 0.4 0.4 {}
C {comparator.sym} 0 -320 0 0 {name=xupper}
C {lab_pin.sym} -40 -620 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 40 -620 0 1 {name=l2 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 0 -20 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -480 0 0 {name=l4 sig_type=std_logic lab=VTHP}
C {lab_pin.sym} -220 -420 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -220 -380 0 0 {name=l6 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -220 -320 0 0 {name=l7 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -220 -280 0 0 {name=l8 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} -220 -240 0 0 {name=l9 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} -220 -200 0 0 {name=l10 sig_type=std_logic lab=PHI3B}
C {lab_pin.sym} -220 -140 0 0 {name=l11 sig_type=std_logic lab=BLANKB}
C {lab_pin.sym} -220 -100 0 0 {name=l12 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 220 -520 0 1 {name=l13 sig_type=std_logic lab=UP}
C {lab_pin.sym} 220 -380 0 1 {name=l14 sig_type=std_logic lab=AZ1}
C {lab_pin.sym} 220 -340 0 1 {name=l15 sig_type=std_logic lab=AZ1B}
C {lab_pin.sym} 220 -300 0 1 {name=l16 sig_type=std_logic lab=AZ1OB}
C {lab_pin.sym} 220 -260 0 1 {name=l17 sig_type=std_logic lab=AZ2}
C {lab_pin.sym} 220 -220 0 1 {name=l18 sig_type=std_logic lab=AZ2B}
C {lab_pin.sym} 220 -180 0 1 {name=l19 sig_type=std_logic lab=SHUNT}
C {comparator_falling.sym} 0 420 0 0 {name=xlower}
C {lab_pin.sym} -40 120 0 1 {name=l20 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 40 120 0 1 {name=l21 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 0 720 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 260 0 0 {name=l23 sig_type=std_logic lab=VTHN}
C {lab_pin.sym} -220 320 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -220 360 0 0 {name=l25 sig_type=std_logic lab=VCP}
C {lab_pin.sym} -220 420 0 0 {name=l26 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -220 460 0 0 {name=l27 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} -220 500 0 0 {name=l28 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} -220 540 0 0 {name=l29 sig_type=std_logic lab=PHI3B}
C {lab_pin.sym} -220 600 0 0 {name=l30 sig_type=std_logic lab=BLANKB}
C {lab_pin.sym} -220 640 0 0 {name=l31 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 220 220 0 1 {name=l32 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 360 0 1 {name=l33 sig_type=std_logic lab=AZ1}
C {lab_pin.sym} 220 400 0 1 {name=l34 sig_type=std_logic lab=AZ1B}
C {lab_pin.sym} 220 440 0 1 {name=l35 sig_type=std_logic lab=AZ1OB}
C {lab_pin.sym} 220 480 0 1 {name=l36 sig_type=std_logic lab=AZ2}
C {lab_pin.sym} 220 520 0 1 {name=l37 sig_type=std_logic lab=AZ2B}
C {lab_pin.sym} 220 560 0 1 {name=l38 sig_type=std_logic lab=SHUNT}
C {ipin.sym} -500 -150 0 0 {name=p_out lab=OUT}
C {iopin.sym} -900 -700 0 1 {name=p_avdd lab=AVDD}
C {iopin.sym} -900 -670 0 1 {name=p_dvdd lab=DVDD}
C {iopin.sym} -900 -640 0 1 {name=p_vss lab=VSS}
C {ipin.sym} -900 -610 0 0 {name=p_vbn lab=VBN}
C {ipin.sym} -900 -580 0 0 {name=p_vcp lab=VCP}
C {ipin.sym} -900 -550 0 0 {name=p_vthp lab=VTHP}
C {ipin.sym} -900 -520 0 0 {name=p_vthn lab=VTHN}
C {ipin.sym} -900 -490 0 0 {name=p_phi2 lab=PHI2}
C {ipin.sym} -900 -460 0 0 {name=p_phi2b lab=PHI2B}
C {ipin.sym} -900 -430 0 0 {name=p_phi3 lab=PHI3}
C {ipin.sym} -900 -400 0 0 {name=p_phi3b lab=PHI3B}
C {ipin.sym} -900 -370 0 0 {name=p_az1 lab=AZ1}
C {ipin.sym} -900 -340 0 0 {name=p_az1b lab=AZ1B}
C {ipin.sym} -900 -310 0 0 {name=p_az1ob lab=AZ1OB}
C {ipin.sym} -900 -280 0 0 {name=p_az2 lab=AZ2}
C {ipin.sym} -900 -250 0 0 {name=p_az2b lab=AZ2B}
C {ipin.sym} -900 -220 0 0 {name=p_shunt lab=SHUNT}
C {ipin.sym} -900 -190 0 0 {name=p_blankb lab=BLANKB}
C {ipin.sym} -900 -160 0 0 {name=p_clrb lab=CLRB}
C {opin.sym} -900 -130 0 0 {name=p_up lab=UP}
C {opin.sym} -900 -100 0 0 {name=p_dn lab=DN}
