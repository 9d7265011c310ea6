v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -800 -400 0 0 {name=vavdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -800 -430 0 0 {name=p1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -800 -370 0 0 {name=p2 sig_type=std_logic lab=0}
C {vsource.sym} -600 -400 0 0 {name=vdvdd value="\{dvdd\}" savecurrent=false}
C {lab_pin.sym} -600 -430 0 0 {name=p3 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -600 -370 0 0 {name=p4 sig_type=std_logic lab=0}
C {vsource.sym} -400 -400 0 0 {name=vcmd value="\{vcmd\}" savecurrent=false}
C {lab_pin.sym} -400 -430 0 0 {name=p5 sig_type=std_logic lab=VCMD}
C {lab_pin.sym} -400 -370 0 0 {name=p6 sig_type=std_logic lab=0}
C {vsource.sym} -200 -400 0 0 {name=vref value="\{vref\}" savecurrent=false}
C {lab_pin.sym} -200 -430 0 0 {name=p7 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -200 -370 0 0 {name=p8 sig_type=std_logic lab=0}
C {vsource.sym} 0 -400 0 0 {name=vrange value=0 savecurrent=false}
C {lab_pin.sym} 0 -430 0 0 {name=p9 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 0 -370 0 0 {name=p10 sig_type=std_logic lab=0}
C {vsource.sym} 200 -400 0 0 {name=vrangeb value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 200 -430 0 0 {name=p11 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 200 -370 0 0 {name=p12 sig_type=std_logic lab=0}
C {isource.sym} -800 0 0 0 {name=ibias_head value="250n"}
C {lab_pin.sym} -800 -30 0 0 {name=p13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -800 30 0 0 {name=p14 sig_type=std_logic lab=VBN_HEAD}
C {mirror.sym} -550 0 0 0 {name=xbias_head}
C {lab_pin.sym} -550 -80 0 0 {name=p15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -550 80 0 0 {name=p16 sig_type=std_logic lab=0}
C {lab_pin.sym} -650 0 0 0 {name=p17 sig_type=std_logic lab=VBN_HEAD}
C {lab_pin.sym} -450 0 0 1 {name=p18 sig_type=std_logic lab=VCP_HEAD}
C {isource.sym} -800 300 0 0 {name=ibias_compare value="250n"}
C {lab_pin.sym} -800 270 0 0 {name=p19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -800 330 0 0 {name=p20 sig_type=std_logic lab=VBN}
C {mirror.sym} -550 300 0 0 {name=xbias_compare}
C {lab_pin.sym} -550 220 0 0 {name=p21 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -550 380 0 0 {name=p22 sig_type=std_logic lab=0}
C {lab_pin.sym} -650 300 0 0 {name=p23 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -450 300 0 1 {name=p24 sig_type=std_logic lab=VCP}
C {headstage.sym} 0 900 0 0 {name=xhead}
C {lab_pin.sym} -40 680 0 0 {name=p25 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 40 1120 0 0 {name=p26 sig_type=std_logic lab=0}
C {lab_pin.sym} -180 780 0 0 {name=p27 sig_type=std_logic lab=IN}
C {lab_pin.sym} -180 820 0 0 {name=p28 sig_type=std_logic lab=VCMD}
C {lab_pin.sym} -180 860 0 0 {name=p29 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -180 900 0 0 {name=p30 sig_type=std_logic lab=VBN_HEAD}
C {lab_pin.sym} -180 940 0 0 {name=p31 sig_type=std_logic lab=VCP_HEAD}
C {lab_pin.sym} -180 980 0 0 {name=p32 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} -180 1020 0 0 {name=p33 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 180 780 0 1 {name=p34 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 860 0 1 {name=p35 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 180 900 0 1 {name=p36 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 180 940 0 1 {name=p37 sig_type=std_logic lab=PHI2_HEAD}
C {lab_pin.sym} 180 980 0 1 {name=p38 sig_type=std_logic lab=PHI2B_HEAD}
C {lab_pin.sym} 180 1020 0 1 {name=p39 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} 180 1060 0 1 {name=p40 sig_type=std_logic lab=PHI3B}
C {capa.sym} -400 900 0 0 {name=csource m=1 value=5p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 870 0 0 {name=p41 sig_type=std_logic lab=IN}
C {lab_pin.sym} -400 930 0 0 {name=p42 sig_type=std_logic lab=0}
C {isource.sym} -550 900 2 0 {name=iin value="\{iin\}"}
C {lab_pin.sym} -550 870 0 0 {name=p43 sig_type=std_logic lab=IN}
C {lab_pin.sym} -550 930 0 0 {name=p44 sig_type=std_logic lab=0}
C {window_comparator.sym} 800 900 0 0 {name=xwindow}
C {lab_pin.sym} 760 580 0 0 {name=p45 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 840 580 0 0 {name=p46 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 800 1220 0 0 {name=p47 sig_type=std_logic lab=0}
C {lab_pin.sym} 580 840 0 0 {name=p48 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 880 0 0 {name=p49 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 580 700 0 0 {name=p50 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 740 0 0 {name=p51 sig_type=std_logic lab=VTHP}
C {lab_pin.sym} 580 780 0 0 {name=p52 sig_type=std_logic lab=VTHN}
C {lab_pin.sym} 580 940 0 0 {name=p53 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 580 980 0 0 {name=p54 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 580 1020 0 0 {name=p55 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} 580 1060 0 0 {name=p56 sig_type=std_logic lab=PHI3B}
C {lab_pin.sym} 1020 840 0 1 {name=p57 sig_type=std_logic lab=AZ1}
C {lab_pin.sym} 1020 880 0 1 {name=p58 sig_type=std_logic lab=AZ1B}
C {lab_pin.sym} 1020 920 0 1 {name=p59 sig_type=std_logic lab=AZ1OB}
C {lab_pin.sym} 1020 960 0 1 {name=p60 sig_type=std_logic lab=AZ2}
C {lab_pin.sym} 1020 1000 0 1 {name=p61 sig_type=std_logic lab=AZ2B}
C {lab_pin.sym} 1020 1040 0 1 {name=p62 sig_type=std_logic lab=SHUNT}
C {lab_pin.sym} 580 1120 0 0 {name=p63 sig_type=std_logic lab=BLANKB}
C {lab_pin.sym} 580 1160 0 0 {name=p64 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1020 700 0 1 {name=p65 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1020 740 0 1 {name=p66 sig_type=std_logic lab=DN}
C {trim_ladder.sym} 800 -400 0 0 {name=xladder}
C {lab_pin.sym} 760 -700 0 0 {name=p67 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 840 -700 0 0 {name=p68 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 800 -180 0 0 {name=p69 sig_type=std_logic lab=0}
C {lab_pin.sym} 640 -640 0 0 {name=p70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 -600 0 0 {name=p71 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 960 -520 0 1 {name=p72 sig_type=std_logic lab=VTHP}
C {lab_pin.sym} 960 -280 0 1 {name=p73 sig_type=std_logic lab=VTHN}
C {lab_pin.sym} 640 -520 0 0 {name=p74 sig_type=std_logic lab=TRIMP0}
C {lab_pin.sym} 640 -340 0 0 {name=p75 sig_type=std_logic lab=TRIMN0}
C {lab_pin.sym} 640 -500 0 0 {name=p76 sig_type=std_logic lab=TRIMP1}
C {lab_pin.sym} 640 -320 0 0 {name=p77 sig_type=std_logic lab=TRIMN1}
C {lab_pin.sym} 640 -480 0 0 {name=p78 sig_type=std_logic lab=TRIMP2}
C {lab_pin.sym} 640 -300 0 0 {name=p79 sig_type=std_logic lab=TRIMN2}
C {lab_pin.sym} 640 -460 0 0 {name=p80 sig_type=std_logic lab=TRIMP3}
C {lab_pin.sym} 640 -280 0 0 {name=p81 sig_type=std_logic lab=TRIMN3}
C {lab_pin.sym} 640 -440 0 0 {name=p82 sig_type=std_logic lab=TRIMP4}
C {lab_pin.sym} 640 -260 0 0 {name=p83 sig_type=std_logic lab=TRIMN4}
C {level_shifter.sym} 1500 -400 0 0 {name=xshift_az1}
C {lab_pin.sym} 1380 -400 0 0 {name=p84 sig_type=std_logic lab=DAZ1}
C {lab_pin.sym} 1620 -440 0 1 {name=p85 sig_type=std_logic lab=AZ1}
C {lab_pin.sym} 1620 -360 0 1 {name=p86 sig_type=std_logic lab=AZ1B}
C {lab_pin.sym} 1540 -500 0 0 {name=p87 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1460 -500 0 0 {name=p88 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1500 -300 0 0 {name=p89 sig_type=std_logic lab=0}
C {level_shifter.sym} 1900 -400 0 0 {name=xshift_az1o}
C {lab_pin.sym} 1780 -400 0 0 {name=p90 sig_type=std_logic lab=DAZ1O}
C {lab_pin.sym} 2020 -440 0 1 {name=p91 sig_type=std_logic lab=AZ1O}
C {lab_pin.sym} 2020 -360 0 1 {name=p92 sig_type=std_logic lab=AZ1OB}
C {lab_pin.sym} 1940 -500 0 0 {name=p93 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1860 -500 0 0 {name=p94 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1900 -300 0 0 {name=p95 sig_type=std_logic lab=0}
C {level_shifter.sym} 2300 -400 0 0 {name=xshift_az2}
C {lab_pin.sym} 2180 -400 0 0 {name=p96 sig_type=std_logic lab=DAZ2}
C {lab_pin.sym} 2420 -440 0 1 {name=p97 sig_type=std_logic lab=AZ2}
C {lab_pin.sym} 2420 -360 0 1 {name=p98 sig_type=std_logic lab=AZ2B}
C {lab_pin.sym} 2340 -500 0 0 {name=p99 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2260 -500 0 0 {name=p100 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2300 -300 0 0 {name=p101 sig_type=std_logic lab=0}
C {bsource.sym} -800 -1500 0 0 {name=bcode_upper VAR=V FUNC="\{vdd\} < 3.2 ? (temper > 50 ? 29 : 30) : (\{vdd\} > 3.4 ? 1 : 15)" m=1}
C {lab_pin.sym} -800 -1530 0 0 {name=p102 sig_type=std_logic lab=CODE_UPPER}
C {lab_pin.sym} -800 -1470 0 0 {name=p103 sig_type=std_logic lab=0}
C {bsource.sym} -600 -1500 0 0 {name=bcode_lower VAR=V FUNC="\{vdd\} < 3.2 ? 23 : (\{vdd\} > 3.4 ? 8 : 15)" m=1}
C {lab_pin.sym} -600 -1530 0 0 {name=p104 sig_type=std_logic lab=CODE_LOWER}
C {lab_pin.sym} -600 -1470 0 0 {name=p105 sig_type=std_logic lab=0}
C {bsource.sym} -800 -1300 0 0 {name=btrimp0 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_UPPER) + 0.5)/1) - 2*floor((v(CODE_UPPER) + 0.5)/2))" m=1}
C {lab_pin.sym} -800 -1330 0 0 {name=p106 sig_type=std_logic lab=TRIMP0}
C {lab_pin.sym} -800 -1270 0 0 {name=p107 sig_type=std_logic lab=0}
C {bsource.sym} -650 -1300 0 0 {name=btrimp1 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_UPPER) + 0.5)/2) - 2*floor((v(CODE_UPPER) + 0.5)/4))" m=1}
C {lab_pin.sym} -650 -1330 0 0 {name=p108 sig_type=std_logic lab=TRIMP1}
C {lab_pin.sym} -650 -1270 0 0 {name=p109 sig_type=std_logic lab=0}
C {bsource.sym} -500 -1300 0 0 {name=btrimp2 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_UPPER) + 0.5)/4) - 2*floor((v(CODE_UPPER) + 0.5)/8))" m=1}
C {lab_pin.sym} -500 -1330 0 0 {name=p110 sig_type=std_logic lab=TRIMP2}
C {lab_pin.sym} -500 -1270 0 0 {name=p111 sig_type=std_logic lab=0}
C {bsource.sym} -350 -1300 0 0 {name=btrimp3 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_UPPER) + 0.5)/8) - 2*floor((v(CODE_UPPER) + 0.5)/16))" m=1}
C {lab_pin.sym} -350 -1330 0 0 {name=p112 sig_type=std_logic lab=TRIMP3}
C {lab_pin.sym} -350 -1270 0 0 {name=p113 sig_type=std_logic lab=0}
C {bsource.sym} -200 -1300 0 0 {name=btrimp4 VAR=V FUNC="\{dvdd\}*floor((v(CODE_UPPER) + 0.5)/16)" m=1}
C {lab_pin.sym} -200 -1330 0 0 {name=p114 sig_type=std_logic lab=TRIMP4}
C {lab_pin.sym} -200 -1270 0 0 {name=p115 sig_type=std_logic lab=0}
C {bsource.sym} -800 -1100 0 0 {name=btrimn0 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_LOWER) + 0.5)/1) - 2*floor((v(CODE_LOWER) + 0.5)/2))" m=1}
C {lab_pin.sym} -800 -1130 0 0 {name=p116 sig_type=std_logic lab=TRIMN0}
C {lab_pin.sym} -800 -1070 0 0 {name=p117 sig_type=std_logic lab=0}
C {bsource.sym} -650 -1100 0 0 {name=btrimn1 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_LOWER) + 0.5)/2) - 2*floor((v(CODE_LOWER) + 0.5)/4))" m=1}
C {lab_pin.sym} -650 -1130 0 0 {name=p118 sig_type=std_logic lab=TRIMN1}
C {lab_pin.sym} -650 -1070 0 0 {name=p119 sig_type=std_logic lab=0}
C {bsource.sym} -500 -1100 0 0 {name=btrimn2 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_LOWER) + 0.5)/4) - 2*floor((v(CODE_LOWER) + 0.5)/8))" m=1}
C {lab_pin.sym} -500 -1130 0 0 {name=p120 sig_type=std_logic lab=TRIMN2}
C {lab_pin.sym} -500 -1070 0 0 {name=p121 sig_type=std_logic lab=0}
C {bsource.sym} -350 -1100 0 0 {name=btrimn3 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_LOWER) + 0.5)/8) - 2*floor((v(CODE_LOWER) + 0.5)/16))" m=1}
C {lab_pin.sym} -350 -1130 0 0 {name=p122 sig_type=std_logic lab=TRIMN3}
C {lab_pin.sym} -350 -1070 0 0 {name=p123 sig_type=std_logic lab=0}
C {bsource.sym} -200 -1100 0 0 {name=btrimn4 VAR=V FUNC="\{dvdd\}*floor((v(CODE_LOWER) + 0.5)/16)" m=1}
C {lab_pin.sym} -200 -1130 0 0 {name=p124 sig_type=std_logic lab=TRIMN4}
C {lab_pin.sym} -200 -1070 0 0 {name=p125 sig_type=std_logic lab=0}
T {The phases are those of the front end, with the comparators' end-of-reset timing and the headstage's own PHI2 4 ns after the comparators' PHI2.} 1500 1000 0 0 0.3 0.3 {}
T {Trim codes that the trim pick gives with nominal devices at each corner, as in the offset bench with the trim ladder. Each bit is taken from the code plus one half, so that no floor() falls on a whole number.} -800 -1650 0 0 0.3 0.3 {}
C {vsource.sym} 1500 200 0 0 {name=vclrb value="pwl(0 0 1u 0 1.001u \{dvdd\})" savecurrent=false}
C {lab_pin.sym} 1500 170 0 0 {name=p126 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1500 230 0 0 {name=p127 sig_type=std_logic lab=0}
C {vsource.sym} 1700 200 0 0 {name=vdaz2 value="pwl(0 \{dvdd\} 2u \{dvdd\} 2.001u 0)" savecurrent=false}
C {lab_pin.sym} 1700 170 0 0 {name=p128 sig_type=std_logic lab=DAZ2}
C {lab_pin.sym} 1700 230 0 0 {name=p129 sig_type=std_logic lab=0}
C {vsource.sym} 1900 200 0 0 {name=vphi1 value="pwl(0 \{vdd\} 2.013u \{vdd\} 2.014u 0)" savecurrent=false}
C {lab_pin.sym} 1900 170 0 0 {name=p130 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1900 230 0 0 {name=p131 sig_type=std_logic lab=0}
C {vsource.sym} 2100 200 0 0 {name=vphi1b value="pwl(0 0 2.013u 0 2.014u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 2100 170 0 0 {name=p132 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 2100 230 0 0 {name=p133 sig_type=std_logic lab=0}
C {vsource.sym} 2300 200 0 0 {name=vdaz1 value="pwl(0 \{dvdd\} 2.02u \{dvdd\} 2.021u 0)" savecurrent=false}
C {lab_pin.sym} 2300 170 0 0 {name=p134 sig_type=std_logic lab=DAZ1}
C {lab_pin.sym} 2300 230 0 0 {name=p135 sig_type=std_logic lab=0}
C {vsource.sym} 2500 200 0 0 {name=vphi2 value="pwl(0 \{vdd\} 2.023u \{vdd\} 2.024u 0)" savecurrent=false}
C {lab_pin.sym} 2500 170 0 0 {name=p136 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2500 230 0 0 {name=p137 sig_type=std_logic lab=0}
C {vsource.sym} 1500 500 0 0 {name=vphi2b value="pwl(0 0 2.023u 0 2.024u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 1500 470 0 0 {name=p138 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1500 530 0 0 {name=p139 sig_type=std_logic lab=0}
C {vsource.sym} 1700 500 0 0 {name=vdaz1o value="pwl(0 \{dvdd\} 2.025u \{dvdd\} 2.026u 0)" savecurrent=false}
C {lab_pin.sym} 1700 470 0 0 {name=p140 sig_type=std_logic lab=DAZ1O}
C {lab_pin.sym} 1700 530 0 0 {name=p141 sig_type=std_logic lab=0}
C {vsource.sym} 1900 500 0 0 {name=vphi2_head value="pwl(0 \{vdd\} 2.027u \{vdd\} 2.028u 0)" savecurrent=false}
C {lab_pin.sym} 1900 470 0 0 {name=p142 sig_type=std_logic lab=PHI2_HEAD}
C {lab_pin.sym} 1900 530 0 0 {name=p143 sig_type=std_logic lab=0}
C {vsource.sym} 2100 500 0 0 {name=vphi2b_head value="pwl(0 0 2.027u 0 2.028u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 2100 470 0 0 {name=p144 sig_type=std_logic lab=PHI2B_HEAD}
C {lab_pin.sym} 2100 530 0 0 {name=p145 sig_type=std_logic lab=0}
C {vsource.sym} 2300 500 0 0 {name=vshunt value="pwl(0 0 2.028u 0 2.029u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 2300 470 0 0 {name=p146 sig_type=std_logic lab=SHUNT}
C {lab_pin.sym} 2300 530 0 0 {name=p147 sig_type=std_logic lab=0}
C {vsource.sym} 2500 500 0 0 {name=vphi3 value="pwl(0 0 2.03u 0 2.031u \{vdd\})" savecurrent=false}
C {lab_pin.sym} 2500 470 0 0 {name=p148 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} 2500 530 0 0 {name=p149 sig_type=std_logic lab=0}
C {vsource.sym} 1500 800 0 0 {name=vphi3b value="pwl(0 \{vdd\} 2.03u \{vdd\} 2.031u 0)" savecurrent=false}
C {lab_pin.sym} 1500 770 0 0 {name=p150 sig_type=std_logic lab=PHI3B}
C {lab_pin.sym} 1500 830 0 0 {name=p151 sig_type=std_logic lab=0}
C {vsource.sym} 1700 800 0 0 {name=vblankb value="pwl(0 0 2.43u 0 2.431u \{dvdd\})" savecurrent=false}
C {lab_pin.sym} 1700 770 0 0 {name=p152 sig_type=std_logic lab=BLANKB}
C {lab_pin.sym} 1700 830 0 0 {name=p153 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -800 2000 0 0 {name=settings only_toplevel=false value=".param dvdd=\{vdd\} vcmd=1.6 vref=1.6 iin=0
.option gmin=1e-15 abstol=1e-15
* The first Newton attempt from the zero guess can carry a res_xhigh_po body
* of the ladder out of range, so the operating point starts with gmin
* stepping, as in the trim bench.
.option noopiter
"}
C {devices/code_shown.sym} 0 2000 0 0 {name=control only_toplevel=false value=".control
set num_threads=1

* One integration on 60 fF from a reset at each input current, positive
* into IN. A run ends once either latch has set, at 2.5 V, which is past
* half of DVDD at every corner.
set tags = ( none p100p n100p p3n n3n )
set currents = ( 0 100p -100p 3n -3n )
set steps = ( 0.2u 0.2u 0.2u 20n 20n )
set stops = ( 100u 1.2m 1.2m 40u 40u )
foreach n 1 2 3 4 5
  set tag = $tags[$n]
  alterparam iin = $currents[$n]
  reset

* Gear integration, since the trapezoidal rule rings when a latch sets,
* and 10 fA, as in the offset bench with the trim ladder
  option method=gear abstol=1e-14
  if $n gt 1
    stop when v(UP) > 2.5
    stop when v(DN) > 2.5
  end
  tran 10n $stops[$n] 0 $steps[$n]
  delete all

  meas tran dvdd_level find v(DVDD) at=1.9u
  meas tran vthp_level find v(VTHP) at=1.9u
  meas tran vthn_level find v(VTHN) at=1.9u
  meas tran vref_level find v(VREF) at=1.9u
  let half = dvdd_level/2
  let last = length(time) - 1
  let end_time = time[last]
  let end_after = 1e6*(end_time - 2.0305u)
  let up_last = v(UP)[last]
  let dn_last = v(DN)[last]
  echo \\"vthp_v_$tag = $&vthp_level\\"
  echo \\"vthn_v_$tag = $&vthn_level\\"
  echo \\"vref_v_$tag = $&vref_level\\"
  echo \\"end_us_$tag = $&end_after\\"

* The first latch edge after PHI3, or the end of the run
  let up_time = end_time
  let dn_time = end_time
  if up_last gt half
    meas tran up_edge when v(UP)=$&half rise=1 from=2.03u
    let up_time = up_edge
  end
  if dn_last gt half
    meas tran dn_edge when v(DN)=$&half rise=1 from=2.03u
    let dn_time = dn_edge
  end
  let up_after = 1e6*(up_time - 2.0305u)
  let dn_after = 1e6*(dn_time - 2.0305u)
  let up_set = up_last gt half
  let dn_set = dn_last gt half
  echo \\"up_set_$tag = $&up_set\\"
  echo \\"dn_set_$tag = $&dn_set\\"
  echo \\"up_us_$tag = $&up_after\\"
  echo \\"dn_us_$tag = $&dn_after\\"

* OUT's extremes against the compare voltages on their pins, from the
* comparators' PHI2 to the first latch edge. OUT floats from the headstage's
* PHI2 until S3 closes, and the phase edges move it most in that time.
  let first = up_time
  if dn_time lt up_time
    let first = dn_time
  end
  let inside = (time ge 2.023u) and (time le first)
  let above_vthp = 1000*vecmax(inside*(v(OUT) - v(VTHP)) - 10*(1 - inside))
  let above_vthn = 1000*vecmin(inside*(v(OUT) - v(VTHN)) + 10*(1 - inside))
  echo \\"peak_above_vthp_mv_$tag = $&above_vthp\\"
  echo \\"dip_above_vthn_mv_$tag = $&above_vthn\\"
  if $n eq 1
    meas tran out_settled find v(OUT) at=22.0305u
    let settled = 1000*(out_settled - vref_level)
    echo \\"settled_mv_$tag = $&settled\\"
  end
  destroy all
end
.endc
"}
