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
C {isource.sym} -800 0 0 0 {name=ibias value="250n"}
C {lab_pin.sym} -800 -30 0 0 {name=p9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -800 30 0 0 {name=p10 sig_type=std_logic lab=VBN}
C {mirror.sym} -550 0 0 0 {name=xbias}
C {lab_pin.sym} -550 -80 0 0 {name=p11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -550 80 0 0 {name=p12 sig_type=std_logic lab=0}
C {lab_pin.sym} -650 0 0 0 {name=p13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -450 0 0 1 {name=p14 sig_type=std_logic lab=VCP}
C {vsource.sym} -250 200 0 0 {name=vsig_upper value="pwl(0 \{-far\} 12u \{-far\} 28u \{-near\} 108u \{near\} 124u \{far\})" savecurrent=false}
C {lab_pin.sym} -250 170 0 0 {name=p15 sig_type=std_logic lab=SIG_UPPER}
C {lab_pin.sym} -250 230 0 0 {name=p16 sig_type=std_logic lab=VTHP_HELD}
C {comparator.sym} 400 200 0 0 {name=xupper}
C {lab_pin.sym} 360 -100 0 0 {name=p17 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 440 -100 0 1 {name=p18 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 400 500 0 0 {name=p19 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 100 0 0 {name=p20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 140 0 0 {name=p21 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 180 0 0 0 {name=p22 sig_type=std_logic lab=SIG_UPPER}
C {lab_pin.sym} 180 40 0 0 {name=p23 sig_type=std_logic lab=VTHP}
C {lab_pin.sym} 620 0 0 1 {name=p24 sig_type=std_logic lab=Q_UPPER}
C {lab_pin.sym} 180 200 0 0 {name=p25 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 180 240 0 0 {name=p26 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 180 280 0 0 {name=p27 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} 180 320 0 0 {name=p28 sig_type=std_logic lab=PHI3B}
C {lab_pin.sym} 620 140 0 1 {name=p29 sig_type=std_logic lab=AZ1}
C {lab_pin.sym} 620 180 0 1 {name=p30 sig_type=std_logic lab=AZ1B}
C {lab_pin.sym} 620 220 0 1 {name=p31 sig_type=std_logic lab=AZ1OB}
C {lab_pin.sym} 620 260 0 1 {name=p32 sig_type=std_logic lab=AZ2}
C {lab_pin.sym} 620 300 0 1 {name=p33 sig_type=std_logic lab=AZ2B}
C {lab_pin.sym} 620 340 0 1 {name=p34 sig_type=std_logic lab=SHUNT}
C {lab_pin.sym} 180 380 0 0 {name=p35 sig_type=std_logic lab=BLANKB}
C {lab_pin.sym} 180 420 0 0 {name=p36 sig_type=std_logic lab=CLRB}
C {vsource.sym} -250 1300 0 0 {name=vsig_lower value="pwl(0 \{far\} 124u \{far\} 140u \{near\} 220u \{-near\} 236u \{-far\})" savecurrent=false}
C {lab_pin.sym} -250 1270 0 0 {name=p43 sig_type=std_logic lab=SIG_LOWER}
C {lab_pin.sym} -250 1330 0 0 {name=p44 sig_type=std_logic lab=VTHN_HELD}
C {comparator_falling.sym} 400 1300 0 0 {name=xlower}
C {lab_pin.sym} 360 1000 0 0 {name=p45 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 440 1000 0 1 {name=p46 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 400 1600 0 0 {name=p47 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 1200 0 0 {name=p48 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 1240 0 0 {name=p49 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 180 1100 0 0 {name=p50 sig_type=std_logic lab=SIG_LOWER}
C {lab_pin.sym} 180 1140 0 0 {name=p51 sig_type=std_logic lab=VTHN}
C {lab_pin.sym} 620 1100 0 1 {name=p52 sig_type=std_logic lab=Q_LOWER}
C {lab_pin.sym} 180 1300 0 0 {name=p53 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 180 1340 0 0 {name=p54 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 180 1380 0 0 {name=p55 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} 180 1420 0 0 {name=p56 sig_type=std_logic lab=PHI3B}
C {lab_pin.sym} 620 1240 0 1 {name=p57 sig_type=std_logic lab=AZ1}
C {lab_pin.sym} 620 1280 0 1 {name=p58 sig_type=std_logic lab=AZ1B}
C {lab_pin.sym} 620 1320 0 1 {name=p59 sig_type=std_logic lab=AZ1OB}
C {lab_pin.sym} 620 1360 0 1 {name=p60 sig_type=std_logic lab=AZ2}
C {lab_pin.sym} 620 1400 0 1 {name=p61 sig_type=std_logic lab=AZ2B}
C {lab_pin.sym} 620 1440 0 1 {name=p62 sig_type=std_logic lab=SHUNT}
C {lab_pin.sym} 180 1480 0 0 {name=p63 sig_type=std_logic lab=BLANKB_LOWER}
C {lab_pin.sym} 180 1520 0 0 {name=p64 sig_type=std_logic lab=CLRB}
C {level_shifter.sym} 1100 -300 0 0 {name=xshift_az1}
C {lab_pin.sym} 980 -300 0 0 {name=p65 sig_type=std_logic lab=DAZ1}
C {lab_pin.sym} 1220 -340 0 1 {name=p66 sig_type=std_logic lab=AZ1}
C {lab_pin.sym} 1220 -260 0 1 {name=p67 sig_type=std_logic lab=AZ1B}
C {lab_pin.sym} 1140 -400 0 1 {name=p68 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 -400 0 0 {name=p69 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1100 -200 0 0 {name=p70 sig_type=std_logic lab=0}
C {level_shifter.sym} 1500 -300 0 0 {name=xshift_az1o}
C {lab_pin.sym} 1380 -300 0 0 {name=p71 sig_type=std_logic lab=DAZ1O}
C {lab_pin.sym} 1620 -340 0 1 {name=p72 sig_type=std_logic lab=AZ1O}
C {lab_pin.sym} 1620 -260 0 1 {name=p73 sig_type=std_logic lab=AZ1OB}
C {lab_pin.sym} 1540 -400 0 1 {name=p74 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1460 -400 0 0 {name=p75 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1500 -200 0 0 {name=p76 sig_type=std_logic lab=0}
C {level_shifter.sym} 1900 -300 0 0 {name=xshift_az2}
C {lab_pin.sym} 1780 -300 0 0 {name=p77 sig_type=std_logic lab=DAZ2}
C {lab_pin.sym} 2020 -340 0 1 {name=p78 sig_type=std_logic lab=AZ2}
C {lab_pin.sym} 2020 -260 0 1 {name=p79 sig_type=std_logic lab=AZ2B}
C {lab_pin.sym} 1940 -400 0 1 {name=p80 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1860 -400 0 0 {name=p81 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1900 -200 0 0 {name=p82 sig_type=std_logic lab=0}
C {vsource.sym} 1000 200 0 0 {name=vclrb value="pwl(0 0 1u 0 1.001u \{dvdd\})" savecurrent=false}
C {lab_pin.sym} 1000 170 0 0 {name=p83 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1000 230 0 0 {name=p84 sig_type=std_logic lab=0}
C {vsource.sym} 1200 200 0 0 {name=vdaz2 value="pwl(0 \{dvdd\} 2u \{dvdd\} 2.001u 0)" savecurrent=false}
C {lab_pin.sym} 1200 170 0 0 {name=p85 sig_type=std_logic lab=DAZ2}
C {lab_pin.sym} 1200 230 0 0 {name=p86 sig_type=std_logic lab=0}
C {vsource.sym} 1400 200 0 0 {name=vdaz1 value="pwl(0 \{dvdd\} 2.02u \{dvdd\} 2.021u 0)" savecurrent=false}
C {lab_pin.sym} 1400 170 0 0 {name=p87 sig_type=std_logic lab=DAZ1}
C {lab_pin.sym} 1400 230 0 0 {name=p88 sig_type=std_logic lab=0}
C {vsource.sym} 1600 200 0 0 {name=vphi2 value="pwl(0 \{dvdd\} 2.023u \{dvdd\} 2.024u 0)" savecurrent=false}
C {lab_pin.sym} 1600 170 0 0 {name=p89 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1600 230 0 0 {name=p90 sig_type=std_logic lab=0}
C {vsource.sym} 1800 200 0 0 {name=vphi2b value="pwl(0 0 2.023u 0 2.024u \{dvdd\})" savecurrent=false}
C {lab_pin.sym} 1800 170 0 0 {name=p91 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1800 230 0 0 {name=p92 sig_type=std_logic lab=0}
C {vsource.sym} 2000 200 0 0 {name=vdaz1o value="pwl(0 \{dvdd\} 2.025u \{dvdd\} 2.026u 0)" savecurrent=false}
C {lab_pin.sym} 2000 170 0 0 {name=p93 sig_type=std_logic lab=DAZ1O}
C {lab_pin.sym} 2000 230 0 0 {name=p94 sig_type=std_logic lab=0}
C {vsource.sym} 1000 500 0 0 {name=vshunt value="pwl(0 0 2.028u 0 2.029u \{dvdd\})" savecurrent=false}
C {lab_pin.sym} 1000 470 0 0 {name=p95 sig_type=std_logic lab=SHUNT}
C {lab_pin.sym} 1000 530 0 0 {name=p96 sig_type=std_logic lab=0}
C {vsource.sym} 1200 500 0 0 {name=vphi3 value="pwl(0 0 2.03u 0 2.031u \{dvdd\})" savecurrent=false}
C {lab_pin.sym} 1200 470 0 0 {name=p97 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} 1200 530 0 0 {name=p98 sig_type=std_logic lab=0}
C {vsource.sym} 1400 500 0 0 {name=vphi3b value="pwl(0 \{dvdd\} 2.03u \{dvdd\} 2.031u 0)" savecurrent=false}
C {lab_pin.sym} 1400 470 0 0 {name=p99 sig_type=std_logic lab=PHI3B}
C {lab_pin.sym} 1400 530 0 0 {name=p100 sig_type=std_logic lab=0}
C {vsource.sym} 1600 500 0 0 {name=vblankb value="pwl(0 0 12u 0 12.001u \{dvdd\})" savecurrent=false}
C {lab_pin.sym} 1600 470 0 0 {name=p101 sig_type=std_logic lab=BLANKB}
C {lab_pin.sym} 1600 530 0 0 {name=p102 sig_type=std_logic lab=0}
C {vsource.sym} 1800 500 0 0 {name=vblankb_lower value="pwl(0 0 124u 0 124.001u \{dvdd\})" savecurrent=false}
C {lab_pin.sym} 1800 470 0 0 {name=p103 sig_type=std_logic lab=BLANKB_LOWER}
C {lab_pin.sym} 1800 530 0 0 {name=p104 sig_type=std_logic lab=0}
C {trim_ladder.sym} 500 -1000 0 0 {name=xladder}
C {lab_pin.sym} 460 -1300 0 0 {name=p201 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 -1300 0 1 {name=p202 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 500 -780 0 0 {name=p203 sig_type=std_logic lab=0}
C {lab_pin.sym} 340 -1240 0 0 {name=p204 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 -1200 0 0 {name=p205 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 340 -1120 0 0 {name=p206 sig_type=std_logic lab=TRIMP0}
C {lab_pin.sym} 340 -940 0 0 {name=p207 sig_type=std_logic lab=TRIMN0}
C {lab_pin.sym} 340 -1100 0 0 {name=p208 sig_type=std_logic lab=TRIMP1}
C {lab_pin.sym} 340 -920 0 0 {name=p209 sig_type=std_logic lab=TRIMN1}
C {lab_pin.sym} 340 -1080 0 0 {name=p210 sig_type=std_logic lab=TRIMP2}
C {lab_pin.sym} 340 -900 0 0 {name=p211 sig_type=std_logic lab=TRIMN2}
C {lab_pin.sym} 340 -1060 0 0 {name=p212 sig_type=std_logic lab=TRIMP3}
C {lab_pin.sym} 340 -880 0 0 {name=p213 sig_type=std_logic lab=TRIMN3}
C {lab_pin.sym} 340 -1040 0 0 {name=p214 sig_type=std_logic lab=TRIMP4}
C {lab_pin.sym} 340 -860 0 0 {name=p215 sig_type=std_logic lab=TRIMN4}
C {lab_pin.sym} 660 -1120 0 1 {name=p216 sig_type=std_logic lab=VTHP}
C {lab_pin.sym} 660 -880 0 1 {name=p217 sig_type=std_logic lab=VTHN}
C {vcvs.sym} 1000 -1100 0 0 {name=ecopy_p value=1}
C {lab_pin.sym} 1000 -1130 0 0 {name=p218 sig_type=std_logic lab=VTHP_COPY}
C {lab_pin.sym} 1000 -1070 0 0 {name=p219 sig_type=std_logic lab=0}
C {lab_pin.sym} 960 -1120 0 0 {name=p220 sig_type=std_logic lab=VTHP}
C {lab_pin.sym} 960 -1080 0 0 {name=p221 sig_type=std_logic lab=0}
C {res.sym} 1150 -1100 0 0 {name=rhold_p value=1G footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1150 -1130 0 0 {name=p222 sig_type=std_logic lab=VTHP_COPY}
C {lab_pin.sym} 1150 -1070 0 0 {name=p223 sig_type=std_logic lab=VTHP_HELD}
C {capa.sym} 1250 -1100 0 0 {name=chold_p m=1 value=1m footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 -1130 0 0 {name=p224 sig_type=std_logic lab=VTHP_HELD}
C {lab_pin.sym} 1250 -1070 0 0 {name=p225 sig_type=std_logic lab=0}
C {vcvs.sym} 1400 -1100 0 0 {name=ecopy_n value=1}
C {lab_pin.sym} 1400 -1130 0 0 {name=p226 sig_type=std_logic lab=VTHN_COPY}
C {lab_pin.sym} 1400 -1070 0 0 {name=p227 sig_type=std_logic lab=0}
C {lab_pin.sym} 1360 -1120 0 0 {name=p228 sig_type=std_logic lab=VTHN}
C {lab_pin.sym} 1360 -1080 0 0 {name=p229 sig_type=std_logic lab=0}
C {res.sym} 1550 -1100 0 0 {name=rhold_n value=1G footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1550 -1130 0 0 {name=p230 sig_type=std_logic lab=VTHN_COPY}
C {lab_pin.sym} 1550 -1070 0 0 {name=p231 sig_type=std_logic lab=VTHN_HELD}
C {capa.sym} 1650 -1100 0 0 {name=chold_n m=1 value=1m footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 -1130 0 0 {name=p232 sig_type=std_logic lab=VTHN_HELD}
C {lab_pin.sym} 1650 -1070 0 0 {name=p233 sig_type=std_logic lab=0}
C {bsource.sym} -800 -1500 0 0 {name=bcode_upper VAR=V FUNC="\{vdd\} < 3.2 ? (temper > 50 ? 29 : 30) : (\{vdd\} > 3.4 ? 1 : 15)" m=1}
C {lab_pin.sym} -800 -1530 0 0 {name=p301 sig_type=std_logic lab=CODE_UPPER}
C {lab_pin.sym} -800 -1470 0 0 {name=p302 sig_type=std_logic lab=0}
C {bsource.sym} -600 -1500 0 0 {name=bcode_lower VAR=V FUNC="\{vdd\} < 3.2 ? 23 : (\{vdd\} > 3.4 ? 8 : 15)" m=1}
C {lab_pin.sym} -600 -1530 0 0 {name=p303 sig_type=std_logic lab=CODE_LOWER}
C {lab_pin.sym} -600 -1470 0 0 {name=p304 sig_type=std_logic lab=0}
C {bsource.sym} -800 -1300 0 0 {name=btrimp0 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_UPPER) + 0.5)/1) - 2*floor((v(CODE_UPPER) + 0.5)/2))" m=1}
C {lab_pin.sym} -800 -1330 0 0 {name=p305 sig_type=std_logic lab=TRIMP0}
C {lab_pin.sym} -800 -1270 0 0 {name=p306 sig_type=std_logic lab=0}
C {bsource.sym} -650 -1300 0 0 {name=btrimp1 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_UPPER) + 0.5)/2) - 2*floor((v(CODE_UPPER) + 0.5)/4))" m=1}
C {lab_pin.sym} -650 -1330 0 0 {name=p307 sig_type=std_logic lab=TRIMP1}
C {lab_pin.sym} -650 -1270 0 0 {name=p308 sig_type=std_logic lab=0}
C {bsource.sym} -500 -1300 0 0 {name=btrimp2 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_UPPER) + 0.5)/4) - 2*floor((v(CODE_UPPER) + 0.5)/8))" m=1}
C {lab_pin.sym} -500 -1330 0 0 {name=p309 sig_type=std_logic lab=TRIMP2}
C {lab_pin.sym} -500 -1270 0 0 {name=p310 sig_type=std_logic lab=0}
C {bsource.sym} -350 -1300 0 0 {name=btrimp3 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_UPPER) + 0.5)/8) - 2*floor((v(CODE_UPPER) + 0.5)/16))" m=1}
C {lab_pin.sym} -350 -1330 0 0 {name=p311 sig_type=std_logic lab=TRIMP3}
C {lab_pin.sym} -350 -1270 0 0 {name=p312 sig_type=std_logic lab=0}
C {bsource.sym} -200 -1300 0 0 {name=btrimp4 VAR=V FUNC="\{dvdd\}*floor((v(CODE_UPPER) + 0.5)/16)" m=1}
C {lab_pin.sym} -200 -1330 0 0 {name=p313 sig_type=std_logic lab=TRIMP4}
C {lab_pin.sym} -200 -1270 0 0 {name=p314 sig_type=std_logic lab=0}
C {bsource.sym} -800 -1100 0 0 {name=btrimn0 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_LOWER) + 0.5)/1) - 2*floor((v(CODE_LOWER) + 0.5)/2))" m=1}
C {lab_pin.sym} -800 -1130 0 0 {name=p315 sig_type=std_logic lab=TRIMN0}
C {lab_pin.sym} -800 -1070 0 0 {name=p316 sig_type=std_logic lab=0}
C {bsource.sym} -650 -1100 0 0 {name=btrimn1 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_LOWER) + 0.5)/2) - 2*floor((v(CODE_LOWER) + 0.5)/4))" m=1}
C {lab_pin.sym} -650 -1130 0 0 {name=p317 sig_type=std_logic lab=TRIMN1}
C {lab_pin.sym} -650 -1070 0 0 {name=p318 sig_type=std_logic lab=0}
C {bsource.sym} -500 -1100 0 0 {name=btrimn2 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_LOWER) + 0.5)/4) - 2*floor((v(CODE_LOWER) + 0.5)/8))" m=1}
C {lab_pin.sym} -500 -1130 0 0 {name=p319 sig_type=std_logic lab=TRIMN2}
C {lab_pin.sym} -500 -1070 0 0 {name=p320 sig_type=std_logic lab=0}
C {bsource.sym} -350 -1100 0 0 {name=btrimn3 VAR=V FUNC="\{dvdd\}*(floor((v(CODE_LOWER) + 0.5)/8) - 2*floor((v(CODE_LOWER) + 0.5)/16))" m=1}
C {lab_pin.sym} -350 -1130 0 0 {name=p321 sig_type=std_logic lab=TRIMN3}
C {lab_pin.sym} -350 -1070 0 0 {name=p322 sig_type=std_logic lab=0}
C {bsource.sym} -200 -1100 0 0 {name=btrimn4 VAR=V FUNC="\{dvdd\}*floor((v(CODE_LOWER) + 0.5)/16)" m=1}
C {lab_pin.sym} -200 -1130 0 0 {name=p323 sig_type=std_logic lab=TRIMN4}
C {lab_pin.sym} -200 -1070 0 0 {name=p324 sig_type=std_logic lab=0}
T {Trim codes that the trim pick gives with nominal devices, from the trim bench at each corner and both AVDD limits. They follow AVDD, and the upper code at 3.135 V is 29 at 85 C and 30 at -40 C and 27 C. Each bit is taken from the code plus one half, so that no floor() falls on a whole number, where the solver's rounding could flip a bit.} -800 -1650 0 0 0.3 0.3 {}
C {devices/code_shown.sym} -800 2000 0 0 {name=settings only_toplevel=false value=".param dvdd=\{vdd\}
.param far=20m near=4m
.option gmin=1e-15 abstol=1e-15
* The first Newton attempt from the zero guess can carry a res_xhigh_po body
* of the ladder out of range, so the operating point starts with gmin
* stepping, as in the trim bench.
.option noopiter"}
C {devices/code_shown.sym} 0 2000 0 0 {name=control only_toplevel=false value=".control
set num_threads=1

* The ramps are those of the offset bench, set against the compare
* voltages that the operating point left on the hold capacitors. The falling
* comparator waits on its idle side with its latch blanked until the rising
* one has passed its ramp, because with both near their trip points the
* solver could set one latch at the instant that the other set. A step of
* 0.2 us is 0.02 mV of the slow part of each ramp.

* Gear integration, since the trapezoidal rule rings when a latch sets. The
* kit's resistor mismatch under signoff's HSPICE-compatible parsing keeps
* the currents of some ss_cold samples from settling to 1 fA, and such runs
* crawl at a few nanoseconds a step, so this run takes 10 fA.
option method=gear abstol=1e-14
tran 50n 236.1u 0 0.2u

meas tran dvdd_level find v(DVDD) at=2.031u
let half = dvdd_level/2
echo \\"dvdd_v = $&dvdd_level\\"
meas tran code_upper find v(CODE_UPPER) at=1u
meas tran code_lower find v(CODE_LOWER) at=1u
echo \\"code_upper = $&code_upper\\"
echo \\"code_lower = $&code_lower\\"
meas tran vthp_held find v(VTHP_HELD) at=1u
meas tran vthn_held find v(VTHN_HELD) at=1u
echo \\"vthp_v = $&vthp_held\\"
echo \\"vthn_v = $&vthn_held\\"

* Lag of AZ1B behind AZ1 at the end of the reset, at the 50 % points
let avdd_half = v(AVDD)[0]/2
meas tran az1_falls when v(AZ1)=$&avdd_half fall=1 from=2.01u
meas tran az1b_rises when v(AZ1B)=$&avdd_half rise=1 from=2.01u
let shifter_lag = 1e9*(az1b_rises - az1_falls)
echo \\"shifter_lag_ns = $&shifter_lag\\"

* The dip that the release leaves on each compare voltage
meas tran vthp_lowest min v(VTHP) from=1.99u to=2.2u
meas tran vthn_highest max v(VTHN) from=1.99u to=2.2u
let upper_dip = 1000*(vthp_lowest - vthp_held)
let lower_dip = 1000*(vthn_highest - vthn_held)
echo \\"release_upper_mv = $&upper_dip\\"
echo \\"release_lower_mv = $&lower_dip\\"

meas tran upper_q_unblanked find v(Q_UPPER) at=12.07u
meas tran upper_q_end find v(Q_UPPER) at=124u
meas tran lower_q_unblanked find v(Q_LOWER) at=12.07u
meas tran lower_q_end find v(Q_LOWER) at=236u
meas tran lower_q_waiting find v(Q_LOWER) at=124.07u
echo \\"lower_q_waiting_v = $&lower_q_waiting\\"
echo \\"upper_q_unblanked_v = $&upper_q_unblanked\\"
echo \\"upper_q_end_v = $&upper_q_end\\"
echo \\"lower_q_unblanked_v = $&lower_q_unblanked\\"
echo \\"lower_q_end_v = $&lower_q_end\\"

* Each offset is SIG at the latch's edge less the compare voltage on its pin
* over the 20 us before, and its settled twin takes the held voltage
* instead. The follower's figure is the difference of the two.
if upper_q_unblanked < half and upper_q_end > half
  meas tran upper_time when v(Q_UPPER)=$&half rise=1 from=2.031u
  meas tran upper_trip find v(SIG_UPPER) at=upper_time
  let upper_from = upper_time - 20u
  meas tran upper_pin avg v(VTHP) from=$&upper_from to=$&upper_time
  let upper_offset = 1000*(upper_trip - upper_pin)
  let upper_settled = 1000*(upper_trip - vthp_held)
  let upper_follower = 1000*(upper_pin - vthp_held)
  echo \\"offset_upper_mv = $&upper_offset\\"
  echo \\"offset_settled_upper_mv = $&upper_settled\\"
  echo \\"follower_upper_mv = $&upper_follower\\"
end
if lower_q_waiting < half and lower_q_end > half
  meas tran lower_time when v(Q_LOWER)=$&half rise=1 from=124u
  meas tran lower_trip find v(SIG_LOWER) at=lower_time
  let lower_from = lower_time - 20u
  meas tran lower_pin avg v(VTHN) from=$&lower_from to=$&lower_time
  let lower_offset = 1000*(lower_trip - lower_pin)
  let lower_settled = 1000*(lower_trip - vthn_held)
  let lower_follower = 1000*(lower_pin - vthn_held)
  echo \\"offset_lower_mv = $&lower_offset\\"
  echo \\"offset_settled_lower_mv = $&lower_settled\\"
  echo \\"follower_lower_mv = $&lower_follower\\"
end
.endc"}
T {The comparators and the trim ladder share one mirror, as in the front end, and each compare voltage comes from its follower at the code that the trim picks. Each SIG is set against the settled compare voltage, which the operating point leaves on an ideal hold of 1 G and 1 mF.} -800 1800 0 0 0.3 0.3 {}
