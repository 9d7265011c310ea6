v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 30 -400 50 {lab=0}
N 0 80 0 100 {lab=0}
N 300 500 300 520 {lab=0}
N -400 430 -400 450 {lab=0}
N -250 430 -250 450 {lab=0}
N 1100 430 1100 450 {lab=0}
N 1250 430 1250 450 {lab=0}
N 300 1000 300 1020 {lab=0}
N -400 930 -400 950 {lab=0}
N -250 930 -250 950 {lab=0}
N 1100 930 1100 950 {lab=0}
N 1250 930 1250 950 {lab=0}
N -400 1330 -400 1350 {lab=0}
N -250 1330 -250 1350 {lab=0}
C {vsource.sym} -400 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {isource.sym} -250 0 0 0 {name=ibias value=250n}
C {mirror.sym} 0 0 0 0 {name=xbias}
C {follower_upper.sym} 300 400 0 0 {name=xupper}
C {vsource.sym} -400 400 0 0 {name=vupper_supply value=\{vdd\} savecurrent=false}
C {vsource.sym} -250 400 0 0 {name=vupper_tap value=\{vupper\} savecurrent=false}
C {res.sym} -100 400 0 0 {name=rupper_tap value=\{rtap\} m=1}
C {switch_ngspice.sym} 700 400 0 0 {name=supper_plate model=swplate}
C {switch_ngspice.sym} 900 400 0 0 {name=supper_hold model=swplate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=cupper_plate model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {vsource.sym} 1250 400 0 0 {name=vupper_held value=1.1 savecurrent=false}
C {follower_lower.sym} 300 900 0 0 {name=xlower}
C {vsource.sym} -400 900 0 0 {name=vlower_supply value=\{vdd\} savecurrent=false}
C {vsource.sym} -250 900 0 0 {name=vlower_tap value=\{vlower\} savecurrent=false}
C {res.sym} -100 900 0 0 {name=rlower_tap value=\{rtap\} m=1}
C {switch_ngspice.sym} 700 900 0 0 {name=slower_plate model=swplate}
C {switch_ngspice.sym} 900 900 0 0 {name=slower_hold model=swplate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 900 0 0 {name=clower_plate model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {vsource.sym} 1250 900 0 0 {name=vlower_held value=2.1 savecurrent=false}
C {vsource.sym} -400 1300 0 0 {name=vreset value="pwl(0 0 1u 0 1.0001u 1)" savecurrent=false}
C {vsource.sym} -250 1300 0 0 {name=vintegrate value="pwl(0 1 999.4n 1 999.5n 0)" savecurrent=false}
C {devices/code_shown.sym} -400 1450 0 0 {name=settings only_toplevel=false value=".param vupper=2.1 vlower=1.1 rtap=1meg
.model swplate sw vt=0.5 vh=0.1 ron=1k roff=1e13
.option gmin=1e-15 abstol=1e-15"}
C {devices/code_shown.sym} 300 1450 0 0 {name=control only_toplevel=false value=".control
tran 0.1n 1.3u
meas tran upper_early find v(OUT_UPPER) at=499n
meas tran lower_early find v(OUT_LOWER) at=499n
meas tran upper_before find v(OUT_UPPER) at=999n
meas tran lower_before find v(OUT_LOWER) at=999n
meas tran upper_in find v(IN_UPPER) at=999n
meas tran lower_in find v(IN_LOWER) at=999n
meas tran upper_supply avg i(vupper_supply) from=500n to=999n
meas tran lower_supply avg i(vlower_supply) from=500n to=999n
meas tran upper_after find v(OUT_UPPER) at=1250n
meas tran lower_after find v(OUT_LOWER) at=1250n
let kick_upper = 1000*(upper_after-upper_before)
let kick_lower = 1000*(lower_after-lower_before)
let offset_upper = 1000*(upper_before-upper_in)
let offset_lower = 1000*(lower_before-lower_in)
let drift_upper = 1000*(upper_before-upper_early)
let drift_lower = 1000*(lower_before-lower_early)
let current_upper = -1e6*upper_supply
let current_lower = -1e6*lower_supply
echo \\"kick_upper_mv = $&kick_upper\\"
echo \\"kick_lower_mv = $&kick_lower\\"
echo \\"offset_upper_mv = $&offset_upper\\"
echo \\"offset_lower_mv = $&offset_lower\\"
echo \\"drift_upper_mv = $&drift_upper\\"
echo \\"drift_lower_mv = $&drift_lower\\"
echo \\"follower_upper_ua = $&current_upper\\"
echo \\"follower_lower_ua = $&current_lower\\"
.endc"}
C {lab_pin.sym} -400 -30 0 0 {name=p1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -250 -30 0 0 {name=p2 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -250 30 0 0 {name=p3 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 0 -80 0 1 {name=p4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -100 0 0 0 {name=p5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 0 0 1 {name=p6 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 300 300 0 1 {name=p7 sig_type=std_logic lab=AVDD_UPPER}
C {lab_pin.sym} 200 360 0 0 {name=p8 sig_type=std_logic lab=IN_UPPER}
C {lab_pin.sym} 200 400 0 0 {name=p9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 200 440 0 0 {name=p10 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 400 360 0 1 {name=p11 sig_type=std_logic lab=OUT_UPPER}
C {lab_pin.sym} -400 370 0 0 {name=p12 sig_type=std_logic lab=AVDD_UPPER}
C {lab_pin.sym} -250 370 0 0 {name=p13 sig_type=std_logic lab=TAP_UPPER}
C {lab_pin.sym} -100 370 0 0 {name=p14 sig_type=std_logic lab=TAP_UPPER}
C {lab_pin.sym} -100 430 0 0 {name=p15 sig_type=std_logic lab=IN_UPPER}
C {lab_pin.sym} 700 370 0 0 {name=p16 sig_type=std_logic lab=OUT_UPPER}
C {lab_pin.sym} 700 430 0 0 {name=p17 sig_type=std_logic lab=PLATE_UPPER}
C {lab_pin.sym} 660 400 0 0 {name=p18 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 660 420 0 0 {name=p19 sig_type=std_logic lab=0}
C {lab_pin.sym} 900 370 0 0 {name=p20 sig_type=std_logic lab=PLATE_UPPER}
C {lab_pin.sym} 900 430 0 0 {name=p21 sig_type=std_logic lab=HELD_UPPER}
C {lab_pin.sym} 860 400 0 0 {name=p22 sig_type=std_logic lab=INTEGRATE}
C {lab_pin.sym} 860 420 0 0 {name=p23 sig_type=std_logic lab=0}
C {lab_pin.sym} 1100 370 0 0 {name=p24 sig_type=std_logic lab=PLATE_UPPER}
C {lab_pin.sym} 1250 370 0 0 {name=p25 sig_type=std_logic lab=HELD_UPPER}
C {lab_pin.sym} 300 800 0 1 {name=p26 sig_type=std_logic lab=AVDD_LOWER}
C {lab_pin.sym} 200 860 0 0 {name=p27 sig_type=std_logic lab=IN_LOWER}
C {lab_pin.sym} 200 900 0 0 {name=p28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 200 940 0 0 {name=p29 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 400 860 0 1 {name=p30 sig_type=std_logic lab=OUT_LOWER}
C {lab_pin.sym} -400 870 0 0 {name=p31 sig_type=std_logic lab=AVDD_LOWER}
C {lab_pin.sym} -250 870 0 0 {name=p32 sig_type=std_logic lab=TAP_LOWER}
C {lab_pin.sym} -100 870 0 0 {name=p33 sig_type=std_logic lab=TAP_LOWER}
C {lab_pin.sym} -100 930 0 0 {name=p34 sig_type=std_logic lab=IN_LOWER}
C {lab_pin.sym} 700 870 0 0 {name=p35 sig_type=std_logic lab=OUT_LOWER}
C {lab_pin.sym} 700 930 0 0 {name=p36 sig_type=std_logic lab=PLATE_LOWER}
C {lab_pin.sym} 660 900 0 0 {name=p37 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 660 920 0 0 {name=p38 sig_type=std_logic lab=0}
C {lab_pin.sym} 900 870 0 0 {name=p39 sig_type=std_logic lab=PLATE_LOWER}
C {lab_pin.sym} 900 930 0 0 {name=p40 sig_type=std_logic lab=HELD_LOWER}
C {lab_pin.sym} 860 900 0 0 {name=p41 sig_type=std_logic lab=INTEGRATE}
C {lab_pin.sym} 860 920 0 0 {name=p42 sig_type=std_logic lab=0}
C {lab_pin.sym} 1100 870 0 0 {name=p43 sig_type=std_logic lab=PLATE_LOWER}
C {lab_pin.sym} 1250 870 0 0 {name=p44 sig_type=std_logic lab=HELD_LOWER}
C {lab_pin.sym} -400 1270 0 0 {name=p45 sig_type=std_logic lab=RESET}
C {lab_pin.sym} -250 1270 0 0 {name=p46 sig_type=std_logic lab=INTEGRATE}
C {gnd.sym} -400 50 0 0 {name=l1 lab=0}
C {gnd.sym} 0 100 0 0 {name=l2 lab=0}
C {gnd.sym} 300 520 0 0 {name=l3 lab=0}
C {gnd.sym} -400 450 0 0 {name=l4 lab=0}
C {gnd.sym} -250 450 0 0 {name=l5 lab=0}
C {gnd.sym} 1100 450 0 0 {name=l6 lab=0}
C {gnd.sym} 1250 450 0 0 {name=l7 lab=0}
C {gnd.sym} 300 1020 0 0 {name=l8 lab=0}
C {gnd.sym} -400 950 0 0 {name=l9 lab=0}
C {gnd.sym} -250 950 0 0 {name=l10 lab=0}
C {gnd.sym} 1100 950 0 0 {name=l11 lab=0}
C {gnd.sym} 1250 950 0 0 {name=l12 lab=0}
C {gnd.sym} -400 1350 0 0 {name=l13 lab=0}
C {gnd.sym} -250 1350 0 0 {name=l14 lab=0}
