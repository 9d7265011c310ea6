v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 30 -400 50 {lab=0}
N 0 80 0 100 {lab=0}
N 840 220 840 240 {lab=0}
N 1250 -70 1250 -50 {lab=0}
N 1400 -70 1400 -50 {lab=0}
N -400 330 -400 350 {lab=0}
N -250 330 -250 350 {lab=0}
N 0 330 0 350 {lab=0}
N 250 330 250 350 {lab=0}
N 1250 230 1250 250 {lab=0}
N 1500 230 1500 250 {lab=0}
N 1750 230 1750 250 {lab=0}
N 2000 230 2000 250 {lab=0}
N 2250 230 2250 250 {lab=0}
N 2500 230 2500 250 {lab=0}
N -400 630 -400 650 {lab=0}
N -200 630 -200 650 {lab=0}
N 0 630 0 650 {lab=0}
N 200 630 200 650 {lab=0}
N 400 630 400 650 {lab=0}
N 700 630 700 650 {lab=0}
N 900 630 900 650 {lab=0}
N 1100 630 1100 650 {lab=0}
C {vsource.sym} -400 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=p1 sig_type=std_logic lab=AVDD}
C {gnd.sym} -400 50 0 0 {name=l2 lab=0}
C {isource.sym} -250 0 0 0 {name=ibias value=250n}
C {lab_pin.sym} -250 -30 0 0 {name=p3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -250 30 0 0 {name=p4 sig_type=std_logic lab=VBN}
C {mirror.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} 0 -80 0 1 {name=p5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -100 0 0 0 {name=p6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 0 0 1 {name=p7 sig_type=std_logic lab=VCP}
C {gnd.sym} 0 100 0 0 {name=l8 lab=0}
C {headstage.sym} 800 0 0 0 {name=xdut}
C {lab_pin.sym} 620 -120 0 0 {name=p9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 -80 0 0 {name=p10 sig_type=std_logic lab=VCMD}
C {lab_pin.sym} 620 -40 0 0 {name=p11 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 0 0 0 {name=p12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 40 0 0 {name=p13 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 620 80 0 0 {name=p14 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 620 120 0 0 {name=p15 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 980 -120 0 1 {name=p16 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 -40 0 1 {name=p17 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 980 0 0 1 {name=p18 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 980 40 0 1 {name=p19 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 980 80 0 1 {name=p20 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 980 120 0 1 {name=p21 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} 980 160 0 1 {name=p22 sig_type=std_logic lab=PHI3B}
C {lab_pin.sym} 760 -220 0 1 {name=p23 sig_type=std_logic lab=AVDD}
C {gnd.sym} 840 240 0 0 {name=l24 lab=0}
C {capa.sym} 1250 -100 0 0 {name=csource value=5p m=1}
C {lab_pin.sym} 1250 -130 0 0 {name=p25 sig_type=std_logic lab=IN}
C {gnd.sym} 1250 -50 0 0 {name=l26 lab=0}
C {isource.sym} 1400 -100 2 0 {name=iin value=\{iin\}}
C {lab_pin.sym} 1400 -130 0 0 {name=p27 sig_type=std_logic lab=IN}
C {gnd.sym} 1400 -50 0 0 {name=l28 lab=0}
C {vsource.sym} -400 300 0 0 {name=vcmd value=\{vcmd\} savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=p29 sig_type=std_logic lab=VCMD}
C {gnd.sym} -400 350 0 0 {name=l30 lab=0}
C {vsource.sym} -250 300 0 0 {name=vref value=\{vref\} savecurrent=false}
C {lab_pin.sym} -250 270 0 0 {name=p31 sig_type=std_logic lab=VREF}
C {gnd.sym} -250 350 0 0 {name=l32 lab=0}
C {vsource.sym} 0 300 0 0 {name=vrange value="\{range*vdd\}" savecurrent=false}
C {lab_pin.sym} 0 270 0 0 {name=p33 sig_type=std_logic lab=RANGE}
C {gnd.sym} 0 350 0 0 {name=l34 lab=0}
C {vsource.sym} 250 300 0 0 {name=vrangeb value="\{(1-range)*vdd\}" savecurrent=false}
C {lab_pin.sym} 250 270 0 0 {name=p35 sig_type=std_logic lab=RANGEB}
C {gnd.sym} 250 350 0 0 {name=l36 lab=0}
C {vsource.sym} 1250 200 0 0 {name=vphi1 value="pulse(\{vdd\} 0 250n 2n 2n 1 2)" savecurrent=false}
C {lab_pin.sym} 1250 170 0 0 {name=p37 sig_type=std_logic lab=PHI1}
C {gnd.sym} 1250 250 0 0 {name=l38 lab=0}
C {vsource.sym} 1500 200 0 0 {name=vphi1b value="pulse(0 \{vdd\} 250n 2n 2n 1 2)" savecurrent=false}
C {lab_pin.sym} 1500 170 0 0 {name=p39 sig_type=std_logic lab=PHI1B}
C {gnd.sym} 1500 250 0 0 {name=l40 lab=0}
C {vsource.sym} 1750 200 0 0 {name=vphi2 value="pulse(\{vdd\} 0 260n 2n 2n 1 2)" savecurrent=false}
C {lab_pin.sym} 1750 170 0 0 {name=p41 sig_type=std_logic lab=PHI2}
C {gnd.sym} 1750 250 0 0 {name=l42 lab=0}
C {vsource.sym} 2000 200 0 0 {name=vphi2b value="pulse(0 \{vdd\} 260n 2n 2n 1 2)" savecurrent=false}
C {lab_pin.sym} 2000 170 0 0 {name=p43 sig_type=std_logic lab=PHI2B}
C {gnd.sym} 2000 250 0 0 {name=l44 lab=0}
C {vsource.sym} 2250 200 0 0 {name=vphi3 value="pulse(0 \{vdd\} 270n 2n 2n 1 2)" savecurrent=false}
C {lab_pin.sym} 2250 170 0 0 {name=p45 sig_type=std_logic lab=PHI3}
C {gnd.sym} 2250 250 0 0 {name=l46 lab=0}
C {vsource.sym} 2500 200 0 0 {name=vphi3b value="pulse(\{vdd\} 0 270n 2n 2n 1 2)" savecurrent=false}
C {lab_pin.sym} 2500 170 0 0 {name=p47 sig_type=std_logic lab=PHI3B}
C {gnd.sym} 2500 250 0 0 {name=l48 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 600 0 0 {name=ref_0
model=cap_mim_m3_1
W=11.47
L=11.47
MF=1
spiceprefix=X}
C {lab_pin.sym} -400 570 0 0 {name=p49 sig_type=std_logic lab=REF}
C {gnd.sym} -400 650 0 0 {name=l50 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 600 0 0 {name=ref_1
model=cap_mim_m3_1
W=11.47
L=11.47
MF=1
spiceprefix=X}
C {lab_pin.sym} -200 570 0 0 {name=p51 sig_type=std_logic lab=REF}
C {gnd.sym} -200 650 0 0 {name=l52 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=ref_2
model=cap_mim_m3_1
W=5.33
L=5.33
MF=1
spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=p53 sig_type=std_logic lab=REF}
C {gnd.sym} 0 650 0 0 {name=l54 lab=0}
C {isource.sym} 200 600 2 0 {name=iref value="pulse(0 500n 100n 1n 1n 1u 2)"}
C {lab_pin.sym} 200 570 0 0 {name=p55 sig_type=std_logic lab=REF}
C {gnd.sym} 200 650 0 0 {name=l56 lab=0}
C {res.sym} 400 600 0 0 {name=rref value=1T m=1}
C {lab_pin.sym} 400 570 0 0 {name=p57 sig_type=std_logic lab=REF}
C {gnd.sym} 400 650 0 0 {name=l58 lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=ref60
model=cap_mim_m3_1
W=5.33
L=5.33
MF=1
spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=p59 sig_type=std_logic lab=REF60}
C {gnd.sym} 700 650 0 0 {name=l60 lab=0}
C {isource.sym} 900 600 2 0 {name=iref60 value="pulse(0 50n 100n 1n 1n 1u 2)"}
C {lab_pin.sym} 900 570 0 0 {name=p61 sig_type=std_logic lab=REF60}
C {gnd.sym} 900 650 0 0 {name=l62 lab=0}
C {res.sym} 1100 600 0 0 {name=rref60 value=1T m=1}
C {lab_pin.sym} 1100 570 0 0 {name=p63 sig_type=std_logic lab=REF60}
C {gnd.sym} 1100 650 0 0 {name=l64 lab=0}
C {devices/code_shown.sym} -400 900 0 0 {name=settings only_toplevel=false value=".param iin=100p range=1 vcmd=1.6 vref=1.6
.option gmin=1e-15 abstol=1e-15"}
C {devices/code_shown.sym} 600 900 0 0 {name=control only_toplevel=false value=".control
set tags = ( p100p n100p p3n n3n p100n n100n p300n n300n p30n_60f n30n_60f )
set currents = ( 100p -100p 3n -3n 100n -100n 300n -300n 30n -30n )
set ranges = ( 1 1 1 1 1 1 1 1 0 0 )
set steps = ( 1u 1u 50n 50n 2n 2n 1n 1n 1n 1n )
set stops = ( 1m 1m 80u 80u 2.9u 2.9u 1.25u 1.25u 1.35u 1.35u )
set fit_starts = ( 100u 100u 10u 10u 1.5u 1.5u 0.95u 0.95u 1u 1u )
foreach n 1 2 3 4 5 6 7 8 9 10
  set tag = $tags[$n]
  alterparam iin = $currents[$n]
  alterparam range = $ranges[$n]
  reset
  tran $steps[$n] $stops[$n]

  meas tran ref_early find v(REF) at=200n
  meas tran ref_late find v(REF) at=1u
  meas tran ref60_early find v(REF60) at=200n
  meas tran ref60_late find v(REF60) at=1u
  let c_ref = 500e-9*800e-9/(ref_late-ref_early)
  let c_ref60 = 50e-9*800e-9/(ref60_late-ref60_early)
  echo \\"c_ref_$tag = $&c_ref\\"
  echo \\"c_ref60_$tag = $&c_ref60\\"

  meas tran in_clamp find v(IN) at=260n
  meas tran vcmd_clamp find v(VCMD) at=260n
  let in_error = 1000*(in_clamp-vcmd_clamp)
  echo \\"in_error_mv_$tag = $&in_error\\"
  meas tran g_closed find v(xdut.G) at=249n
  meas tran g_open find v(xdut.G) at=259n
  let g_step = 1000*(g_open-g_closed)
  echo \\"g_step_mv_$tag = $&g_step\\"

  meas tran vref_held find v(VREF) at=270n
  meas tran out_before find v(OUT) at=270n
  meas tran out_low min v(OUT) from=$fit_starts[$n] to=$stops[$n]
  meas tran out_high max v(OUT) from=$fit_starts[$n] to=$stops[$n]
  let out_held = 1000*(out_before-vref_held)
  echo \\"out_held_mv_$tag = $&out_held\\"
  echo \\"out_low_$tag = $&out_low\\"
  echo \\"out_high_$tag = $&out_high\\"

  linearize v(OUT) v(VREF)
  let inside = (time ge $fit_starts[$n]) and (time le $stops[$n])
  let share = mean(inside)
  let since = time-271n
  let since_mean = mean(inside*since)/share
  let out_mean = mean(inside*v(OUT))/share
  let slope = mean(inside*(since-since_mean)*(v(OUT)-out_mean))/mean(inside*(since-since_mean)*(since-since_mean))
  let out_start = 1000*(out_mean-slope*since_mean-mean(v(VREF)))
  echo \\"slope_$tag = $&slope\\"
  echo \\"out_start_mv_$tag = $&out_start\\"
  destroy all
end
.endc"}
