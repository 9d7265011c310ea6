v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -800 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -800 -30 0 0 {name=p1 sig_type=std_logic lab=AVDD}
N -800 30 -800 50 {lab=0}
C {gnd.sym} -800 50 0 0 {name=g2 lab=0}
C {vsource.sym} -650 0 0 0 {name=vdigital value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -650 -30 0 0 {name=p3 sig_type=std_logic lab=DVDD}
N -650 30 -650 50 {lab=0}
C {gnd.sym} -650 50 0 0 {name=g4 lab=0}
C {vsource.sym} -500 0 0 0 {name=vref value=\{vref\} savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=p5 sig_type=std_logic lab=VREF}
N -500 30 -500 50 {lab=0}
C {gnd.sym} -500 50 0 0 {name=g6 lab=0}
C {isource.sym} -350 0 0 0 {name=ibias value=250n}
C {lab_pin.sym} -350 -30 0 0 {name=p7 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -350 30 0 0 {name=p8 sig_type=std_logic lab=VBN}
C {mirror.sym} -100 0 0 0 {name=xbias}
C {lab_pin.sym} -100 -80 0 1 {name=p9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -200 0 0 0 {name=p10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 0 0 0 1 {name=p11 sig_type=std_logic lab=VCP}
N -100 80 -100 100 {lab=0}
C {gnd.sym} -100 100 0 0 {name=g12 lab=0}
C {trim_ladder.sym} 500 0 0 0 {name=xdut}
C {lab_pin.sym} 460 -300 0 1 {name=p13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 -300 0 1 {name=p14 sig_type=std_logic lab=DVDD}
N 500 220 500 240 {lab=0}
C {gnd.sym} 500 240 0 0 {name=g15 lab=0}
C {lab_pin.sym} 340 -240 0 0 {name=p16 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 -200 0 0 {name=p17 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 340 -120 0 0 {name=p18 sig_type=std_logic lab=TRIMP0}
C {lab_pin.sym} 340 60 0 0 {name=p19 sig_type=std_logic lab=TRIMN0}
C {lab_pin.sym} 340 -100 0 0 {name=p20 sig_type=std_logic lab=TRIMP1}
C {lab_pin.sym} 340 80 0 0 {name=p21 sig_type=std_logic lab=TRIMN1}
C {lab_pin.sym} 340 -80 0 0 {name=p22 sig_type=std_logic lab=TRIMP2}
C {lab_pin.sym} 340 100 0 0 {name=p23 sig_type=std_logic lab=TRIMN2}
C {lab_pin.sym} 340 -60 0 0 {name=p24 sig_type=std_logic lab=TRIMP3}
C {lab_pin.sym} 340 120 0 0 {name=p25 sig_type=std_logic lab=TRIMN3}
C {lab_pin.sym} 340 -40 0 0 {name=p26 sig_type=std_logic lab=TRIMP4}
C {lab_pin.sym} 340 140 0 0 {name=p27 sig_type=std_logic lab=TRIMN4}
C {lab_pin.sym} 660 -120 0 1 {name=p28 sig_type=std_logic lab=VTHP}
C {lab_pin.sym} 660 120 0 1 {name=p29 sig_type=std_logic lab=VTHN}
C {vsource.sym} -800 400 0 0 {name=vtrimp0 value=0 savecurrent=false}
C {lab_pin.sym} -800 370 0 0 {name=p30 sig_type=std_logic lab=TRIMP0}
N -800 430 -800 450 {lab=0}
C {gnd.sym} -800 450 0 0 {name=g31 lab=0}
C {vsource.sym} -800 600 0 0 {name=vtrimn0 value=0 savecurrent=false}
C {lab_pin.sym} -800 570 0 0 {name=p32 sig_type=std_logic lab=TRIMN0}
N -800 630 -800 650 {lab=0}
C {gnd.sym} -800 650 0 0 {name=g33 lab=0}
C {vsource.sym} -650 400 0 0 {name=vtrimp1 value=0 savecurrent=false}
C {lab_pin.sym} -650 370 0 0 {name=p34 sig_type=std_logic lab=TRIMP1}
N -650 430 -650 450 {lab=0}
C {gnd.sym} -650 450 0 0 {name=g35 lab=0}
C {vsource.sym} -650 600 0 0 {name=vtrimn1 value=0 savecurrent=false}
C {lab_pin.sym} -650 570 0 0 {name=p36 sig_type=std_logic lab=TRIMN1}
N -650 630 -650 650 {lab=0}
C {gnd.sym} -650 650 0 0 {name=g37 lab=0}
C {vsource.sym} -500 400 0 0 {name=vtrimp2 value=0 savecurrent=false}
C {lab_pin.sym} -500 370 0 0 {name=p38 sig_type=std_logic lab=TRIMP2}
N -500 430 -500 450 {lab=0}
C {gnd.sym} -500 450 0 0 {name=g39 lab=0}
C {vsource.sym} -500 600 0 0 {name=vtrimn2 value=0 savecurrent=false}
C {lab_pin.sym} -500 570 0 0 {name=p40 sig_type=std_logic lab=TRIMN2}
N -500 630 -500 650 {lab=0}
C {gnd.sym} -500 650 0 0 {name=g41 lab=0}
C {vsource.sym} -350 400 0 0 {name=vtrimp3 value=0 savecurrent=false}
C {lab_pin.sym} -350 370 0 0 {name=p42 sig_type=std_logic lab=TRIMP3}
N -350 430 -350 450 {lab=0}
C {gnd.sym} -350 450 0 0 {name=g43 lab=0}
C {vsource.sym} -350 600 0 0 {name=vtrimn3 value=0 savecurrent=false}
C {lab_pin.sym} -350 570 0 0 {name=p44 sig_type=std_logic lab=TRIMN3}
N -350 630 -350 650 {lab=0}
C {gnd.sym} -350 650 0 0 {name=g45 lab=0}
C {vsource.sym} -200 400 0 0 {name=vtrimp4 value=0 savecurrent=false}
C {lab_pin.sym} -200 370 0 0 {name=p46 sig_type=std_logic lab=TRIMP4}
N -200 430 -200 450 {lab=0}
C {gnd.sym} -200 450 0 0 {name=g47 lab=0}
C {vsource.sym} -200 600 0 0 {name=vtrimn4 value=0 savecurrent=false}
C {lab_pin.sym} -200 570 0 0 {name=p48 sig_type=std_logic lab=TRIMN4}
N -200 630 -200 650 {lab=0}
C {gnd.sym} -200 650 0 0 {name=g49 lab=0}
C {devices/code_shown.sym} -800 800 0 0 {name=settings only_toplevel=false value=".param vref=1.6
.option gmin=1e-15 abstol=1e-15
* The first Newton attempt from the zero guess can carry a res_xhigh_po body
* out of range, which is an ngspice error that voids the run, so each op
* starts with gmin stepping.
.option noopiter"}
C {devices/code_shown.sym} 0 800 0 0 {name=control only_toplevel=false value=".control
let code = 0
let bit = 0
let weight = 1
let level = 0
let vd = 0
op
let const.vd = v(DVDD)
while code < 32
  let bit = 0
  let weight = 1
  while bit < 5
    let level = vd*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter vtrimp$&bit dc = $&level
    alter vtrimn$&bit dc = $&level
    let weight = 2*weight
    let bit = bit + 1
  end
  op
  echo \\"vthp_$&code = $&v(VTHP)\\"
  echo \\"vthn_$&code = $&v(VTHN)\\"
  let code = code + 1
end
echo \\"vref_v = $&v(VREF)\\"
.endc"}
T {Bit k of the code is set on TRIMPk and TRIMNk by alter, so that each run keeps its mismatch sample. Both trees step through the 32 codes together, since they share only the ideal supplies and the bias.} -800 1200 0 0 0.3 0.3 {}
