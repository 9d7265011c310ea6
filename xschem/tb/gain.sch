v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 80 0 100 {lab=0}
N 400 100 400 120 {lab=0}
N -400 30 -400 50 {lab=0}
N 700 30 700 50 {lab=0}
N 1300 30 1300 50 {lab=0}
C {mirror.sym} 0 0 0 0 {name=xbias}
C {cascode_inverter.sym} 400 0 0 0 {name=xdut}
C {vsource.sym} -400 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {isource.sym} -250 0 0 0 {name=ibias value=250n}
C {bsource.sym} 700 0 0 0 {name=bloop VAR=V FUNC="max(0, min(vdd, v(Y) + kloop*(v(Y)-vtarget)))"}
C {ind.sym} 900 0 0 0 {name=lloop value=1e9}
C {capa.sym} 1100 0 0 0 {name=cprobe value=1}
C {vsource.sym} 1300 0 0 0 {name=vprobe value="dc 0 ac 1" savecurrent=false}
C {devices/code_shown.sym} -400 200 0 0 {name=settings only_toplevel=false value=".param kloop=0 vtarget=1.6
.nodeset v(G)=2 v(Y)=2
.option gmin=1e-15 abstol=1e-15"}
C {devices/code_shown.sym} 300 200 0 0 {name=control only_toplevel=false value=".control
op
echo \\"trip_v = $&v(Y)\\"
let supply = -1e6*i(vsupply)
echo \\"supply_ua = $&supply\\"
ac lin 1 0.01 0.01
let trip_gain = db(v(Y)/v(G))
echo \\"gain_db = $&trip_gain\\"
alterparam kloop=1e5
alterparam vtarget=1.1
reset
op
echo \\"low_y_v = $&v(Y)\\"
ac lin 1 0.01 0.01
let low_gain = db(v(Y)/v(G))
echo \\"low_gain_db = $&low_gain\\"
alterparam vtarget=2.1
reset
op
echo \\"high_y_v = $&v(Y)\\"
ac lin 1 0.01 0.01
let high_gain = db(v(Y)/v(G))
echo \\"high_gain_db = $&high_gain\\"
.endc"}
C {lab_pin.sym} 0 -80 0 1 {name=p1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -100 0 0 0 {name=p2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 0 0 1 {name=p3 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 400 -100 0 1 {name=p4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 280 -40 0 0 {name=p5 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 280 0 0 0 {name=p6 sig_type=std_logic lab=G}
C {lab_pin.sym} 280 40 0 0 {name=p7 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 0 0 1 {name=p8 sig_type=std_logic lab=Y}
C {lab_pin.sym} -400 -30 0 0 {name=p9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -250 -30 0 0 {name=p10 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -250 30 0 0 {name=p11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 700 -30 0 0 {name=p12 sig_type=std_logic lab=GDC}
C {lab_pin.sym} 900 -30 0 0 {name=p13 sig_type=std_logic lab=GDC}
C {lab_pin.sym} 900 30 0 0 {name=p14 sig_type=std_logic lab=G}
C {lab_pin.sym} 1100 -30 0 0 {name=p15 sig_type=std_logic lab=G}
C {lab_pin.sym} 1100 30 0 0 {name=p16 sig_type=std_logic lab=GIN}
C {lab_pin.sym} 1300 -30 0 0 {name=p17 sig_type=std_logic lab=GIN}
C {gnd.sym} 0 100 0 0 {name=l1 lab=0}
C {gnd.sym} 400 120 0 0 {name=l2 lab=0}
C {gnd.sym} -400 50 0 0 {name=l3 lab=0}
C {gnd.sym} 700 50 0 0 {name=l4 lab=0}
C {gnd.sym} 1300 50 0 0 {name=l5 lab=0}
