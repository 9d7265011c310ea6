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
C {vsource.sym} -400 300 0 0 {name=vcmd value=\{vcmd\} savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=p27 sig_type=std_logic lab=VCMD}
C {gnd.sym} -400 350 0 0 {name=l28 lab=0}
C {vsource.sym} -250 300 0 0 {name=vref value=\{vref\} savecurrent=false}
C {lab_pin.sym} -250 270 0 0 {name=p29 sig_type=std_logic lab=VREF}
C {gnd.sym} -250 350 0 0 {name=l30 lab=0}
C {vsource.sym} 0 300 0 0 {name=vrange value="0" savecurrent=false}
C {lab_pin.sym} 0 270 0 0 {name=p31 sig_type=std_logic lab=RANGE}
C {gnd.sym} 0 350 0 0 {name=l32 lab=0}
C {vsource.sym} 250 300 0 0 {name=vrangeb value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 250 270 0 0 {name=p33 sig_type=std_logic lab=RANGEB}
C {gnd.sym} 250 350 0 0 {name=l34 lab=0}
C {vsource.sym} 1250 200 0 0 {name=vphi1 value="pulse(\{vdd\} 0 250n 2n 2n 1 2)" savecurrent=false}
C {lab_pin.sym} 1250 170 0 0 {name=p35 sig_type=std_logic lab=PHI1}
C {gnd.sym} 1250 250 0 0 {name=l36 lab=0}
C {vsource.sym} 1500 200 0 0 {name=vphi1b value="pulse(0 \{vdd\} 250n 2n 2n 1 2)" savecurrent=false}
C {lab_pin.sym} 1500 170 0 0 {name=p37 sig_type=std_logic lab=PHI1B}
C {gnd.sym} 1500 250 0 0 {name=l38 lab=0}
C {vsource.sym} 1750 200 0 0 {name=vphi2 value="pulse(\{vdd\} 0 260n 2n 2n 1 2)" savecurrent=false}
C {lab_pin.sym} 1750 170 0 0 {name=p39 sig_type=std_logic lab=PHI2}
C {gnd.sym} 1750 250 0 0 {name=l40 lab=0}
C {vsource.sym} 2000 200 0 0 {name=vphi2b value="pulse(0 \{vdd\} 260n 2n 2n 1 2)" savecurrent=false}
C {lab_pin.sym} 2000 170 0 0 {name=p41 sig_type=std_logic lab=PHI2B}
C {gnd.sym} 2000 250 0 0 {name=l42 lab=0}
C {vsource.sym} 2250 200 0 0 {name=vphi3 value="pulse(0 \{vdd\} 270n 2n 2n 1 2)" savecurrent=false}
C {lab_pin.sym} 2250 170 0 0 {name=p43 sig_type=std_logic lab=PHI3}
C {gnd.sym} 2250 250 0 0 {name=l44 lab=0}
C {vsource.sym} 2500 200 0 0 {name=vphi3b value="pulse(\{vdd\} 0 270n 2n 2n 1 2)" savecurrent=false}
C {lab_pin.sym} 2500 170 0 0 {name=p45 sig_type=std_logic lab=PHI3B}
C {gnd.sym} 2500 250 0 0 {name=l46 lab=0}
C {devices/code_shown.sym} -400 600 0 0 {name=settings only_toplevel=false value=".param vcmd=1.6 vref=1.6
.option gmin=1e-15 abstol=1e-15"}
C {devices/code_shown.sym} 400 600 0 0 {name=control only_toplevel=false value=".control
tran 1u 2.00027m
meas tran out_low min v(OUT) from=0.50027m to=2.00027m
meas tran out_high max v(OUT) from=0.50027m to=2.00027m
echo \\"out_low_leak = $&out_low\\"
echo \\"out_high_leak = $&out_high\\"
linearize v(OUT)
let inside = time ge 0.50027m
let share = mean(inside)
let time_mean = mean(inside*time)/share
let out_mean = mean(inside*v(OUT))/share
let leak_slope = mean(inside*(time-time_mean)*(v(OUT)-out_mean))/mean(inside*(time-time_mean)*(time-time_mean))
echo \\"leak_slope = $&leak_slope\\"
.endc"}
