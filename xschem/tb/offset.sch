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
C {vsource.sym} -400 -400 0 0 {name=vthp value="2.1" savecurrent=false}
C {lab_pin.sym} -400 -430 0 0 {name=p5 sig_type=std_logic lab=VTHP}
C {lab_pin.sym} -400 -370 0 0 {name=p6 sig_type=std_logic lab=0}
C {vsource.sym} -200 -400 0 0 {name=vthn value="1.1" savecurrent=false}
C {lab_pin.sym} -200 -430 0 0 {name=p7 sig_type=std_logic lab=VTHN}
C {lab_pin.sym} -200 -370 0 0 {name=p8 sig_type=std_logic lab=0}
C {isource.sym} -800 0 0 0 {name=ibias_upper value="250n"}
C {lab_pin.sym} -800 -30 0 0 {name=p9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -800 30 0 0 {name=p10 sig_type=std_logic lab=VBN_UPPER}
C {mirror.sym} -550 0 0 0 {name=xbias_upper}
C {lab_pin.sym} -550 -80 0 0 {name=p11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -550 80 0 0 {name=p12 sig_type=std_logic lab=0}
C {lab_pin.sym} -650 0 0 0 {name=p13 sig_type=std_logic lab=VBN_UPPER}
C {lab_pin.sym} -450 0 0 1 {name=p14 sig_type=std_logic lab=VCP_UPPER}
C {vsource.sym} -250 200 0 0 {name=vsig_upper value="pwl(0 \{-far\} 12u \{-far\} 28u \{-near\} 108u \{near\} 124u \{far\})" savecurrent=false}
C {lab_pin.sym} -250 170 0 0 {name=p15 sig_type=std_logic lab=SIG_UPPER}
C {lab_pin.sym} -250 230 0 0 {name=p16 sig_type=std_logic lab=VTHP}
C {comparator.sym} 400 200 0 0 {name=xupper}
C {lab_pin.sym} 360 -100 0 0 {name=p17 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 440 -100 0 1 {name=p18 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 400 500 0 0 {name=p19 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 100 0 0 {name=p20 sig_type=std_logic lab=VBN_UPPER}
C {lab_pin.sym} 180 140 0 0 {name=p21 sig_type=std_logic lab=VCP_UPPER}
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
C {isource.sym} -800 1100 0 0 {name=ibias_lower value="250n"}
C {lab_pin.sym} -800 1070 0 0 {name=p37 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -800 1130 0 0 {name=p38 sig_type=std_logic lab=VBN_LOWER}
C {mirror.sym} -550 1100 0 0 {name=xbias_lower}
C {lab_pin.sym} -550 1020 0 0 {name=p39 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -550 1180 0 0 {name=p40 sig_type=std_logic lab=0}
C {lab_pin.sym} -650 1100 0 0 {name=p41 sig_type=std_logic lab=VBN_LOWER}
C {lab_pin.sym} -450 1100 0 1 {name=p42 sig_type=std_logic lab=VCP_LOWER}
C {vsource.sym} -250 1300 0 0 {name=vsig_lower value="pwl(0 \{far\} 12u \{far\} 28u \{near\} 108u \{-near\} 124u \{-far\})" savecurrent=false}
C {lab_pin.sym} -250 1270 0 0 {name=p43 sig_type=std_logic lab=SIG_LOWER}
C {lab_pin.sym} -250 1330 0 0 {name=p44 sig_type=std_logic lab=VTHN}
C {comparator_falling.sym} 400 1300 0 0 {name=xlower}
C {lab_pin.sym} 360 1000 0 0 {name=p45 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 440 1000 0 1 {name=p46 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 400 1600 0 0 {name=p47 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 1200 0 0 {name=p48 sig_type=std_logic lab=VBN_LOWER}
C {lab_pin.sym} 180 1240 0 0 {name=p49 sig_type=std_logic lab=VCP_LOWER}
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
C {lab_pin.sym} 180 1480 0 0 {name=p63 sig_type=std_logic lab=BLANKB}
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
C {devices/code_shown.sym} -800 2000 0 0 {name=settings only_toplevel=false value=".param dvdd=\{vdd\}
.param far=20m near=4m
.option gmin=1e-15 abstol=1e-15"}
C {devices/code_shown.sym} 0 2000 0 0 {name=control only_toplevel=false value=".control
set num_threads=1

* Each plate waits 20 mV on its idle side until blanking ends, then ramps
* at 1 mV/us to 4 mV, at 0.1 mV/us through its compare voltage, and at
* 1 mV/us again to 20 mV on the other side. Within 4 mV, 50 ns of the ramp
* is 0.005 mV. A trip in a fast part reads late by the latch's delay times
* 1 mV/us.
tran 50n 124.1u 0 50n

meas tran dvdd_level find v(DVDD) at=2.031u
let half = dvdd_level/2
echo \\"dvdd_v = $&dvdd_level\\"

* With a few millivolts of overdrive the stages take microseconds to reach
* their idle side after the release, so the latches stay blanked for 10 us
* and are read 70 ns after that. A latch set by then tripped more than
* 20 mV away, outside the ramp.
meas tran upper_q_unblanked find v(Q_UPPER) at=12.07u
meas tran upper_q_end find v(Q_UPPER) at=124u
meas tran lower_q_unblanked find v(Q_LOWER) at=12.07u
meas tran lower_q_end find v(Q_LOWER) at=124u
echo \\"upper_q_unblanked_v = $&upper_q_unblanked\\"
echo \\"upper_q_end_v = $&upper_q_end\\"
echo \\"lower_q_unblanked_v = $&lower_q_unblanked\\"
echo \\"lower_q_end_v = $&lower_q_end\\"

if upper_q_unblanked < half and upper_q_end > half
  meas tran upper_trip find v(SIG_UPPER) when v(Q_UPPER)=$&half rise=1 from=2.031u
  let upper_offset = 1000*(upper_trip-2.1)
  echo \\"offset_upper_mv = $&upper_offset\\"
end
if lower_q_unblanked < half and lower_q_end > half
  meas tran lower_trip find v(SIG_LOWER) when v(Q_LOWER)=$&half rise=1 from=2.031u
  let lower_offset = 1000*(lower_trip-1.1)
  echo \\"offset_lower_mv = $&lower_offset\\"
end
.endc"}
