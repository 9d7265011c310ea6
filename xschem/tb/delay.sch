v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -800 -400 0 0 {name=vavdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -800 -430 0 0 {name=p1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -800 -370 0 0 {name=p2 sig_type=std_logic lab=0}
C {vsource.sym} -600 -400 0 0 {name=vbias_supply value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -430 0 0 {name=p3 sig_type=std_logic lab=AVDD_BIAS}
C {lab_pin.sym} -600 -370 0 0 {name=p4 sig_type=std_logic lab=0}
C {vsource.sym} -400 -400 0 0 {name=vdvdd value="\{dvdd\}" savecurrent=false}
C {lab_pin.sym} -400 -430 0 0 {name=p5 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -400 -370 0 0 {name=p6 sig_type=std_logic lab=0}
C {vsource.sym} -200 -400 0 0 {name=vthp value="\{vthp\}" savecurrent=false}
C {lab_pin.sym} -200 -430 0 0 {name=p7 sig_type=std_logic lab=VTHP}
C {lab_pin.sym} -200 -370 0 0 {name=p8 sig_type=std_logic lab=0}
C {vsource.sym} 0 -400 0 0 {name=vthn value="\{vthn\}" savecurrent=false}
C {lab_pin.sym} 0 -430 0 0 {name=p9 sig_type=std_logic lab=VTHN}
C {lab_pin.sym} 0 -370 0 0 {name=p10 sig_type=std_logic lab=0}
C {isource.sym} -800 0 0 0 {name=ibias value="250n"}
C {lab_pin.sym} -800 -30 0 0 {name=p11 sig_type=std_logic lab=AVDD_BIAS}
C {lab_pin.sym} -800 30 0 0 {name=p12 sig_type=std_logic lab=VBN}
C {mirror.sym} -550 0 0 0 {name=xbias}
C {lab_pin.sym} -550 -80 0 0 {name=p13 sig_type=std_logic lab=AVDD_BIAS}
C {lab_pin.sym} -550 80 0 0 {name=p14 sig_type=std_logic lab=0}
C {lab_pin.sym} -650 0 0 0 {name=p15 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -450 0 0 1 {name=p16 sig_type=std_logic lab=VCP}
C {vsource.sym} -250 300 0 0 {name=vout value="pwl(0 1.6 0.251u 1.6 2.251u 2.6 3.02u 2.6 3.021u 1.6 3.251u 1.6 5.251u 0.6)" savecurrent=false}
C {lab_pin.sym} -250 270 0 0 {name=p17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -250 330 0 0 {name=p18 sig_type=std_logic lab=0}
C {window_comparator.sym} 400 300 0 0 {name=xdut}
C {lab_pin.sym} 360 -20 0 0 {name=p19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 440 -20 0 1 {name=p20 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 400 620 0 0 {name=p21 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 240 0 0 {name=p22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 280 0 0 {name=p23 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 180 100 0 0 {name=p24 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 140 0 0 {name=p25 sig_type=std_logic lab=VTHP}
C {lab_pin.sym} 180 180 0 0 {name=p26 sig_type=std_logic lab=VTHN}
C {lab_pin.sym} 620 100 0 1 {name=p27 sig_type=std_logic lab=UP}
C {lab_pin.sym} 620 140 0 1 {name=p28 sig_type=std_logic lab=DN}
C {lab_pin.sym} 180 340 0 0 {name=p29 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 180 380 0 0 {name=p30 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 180 420 0 0 {name=p31 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} 180 460 0 0 {name=p32 sig_type=std_logic lab=PHI3B}
C {lab_pin.sym} 620 240 0 1 {name=p33 sig_type=std_logic lab=AZ1}
C {lab_pin.sym} 620 280 0 1 {name=p34 sig_type=std_logic lab=AZ1B}
C {lab_pin.sym} 620 320 0 1 {name=p35 sig_type=std_logic lab=AZ1OB}
C {lab_pin.sym} 620 360 0 1 {name=p36 sig_type=std_logic lab=AZ2}
C {lab_pin.sym} 620 400 0 1 {name=p37 sig_type=std_logic lab=AZ2B}
C {lab_pin.sym} 620 440 0 1 {name=p38 sig_type=std_logic lab=SHUNT}
C {lab_pin.sym} 180 520 0 0 {name=p39 sig_type=std_logic lab=BLANKB}
C {lab_pin.sym} 180 560 0 0 {name=p40 sig_type=std_logic lab=CLRB}
C {level_shifter.sym} 1100 -300 0 0 {name=xshift_az1}
C {lab_pin.sym} 980 -300 0 0 {name=p41 sig_type=std_logic lab=DAZ1}
C {lab_pin.sym} 1220 -340 0 1 {name=p42 sig_type=std_logic lab=AZ1}
C {lab_pin.sym} 1220 -260 0 1 {name=p43 sig_type=std_logic lab=AZ1B}
C {lab_pin.sym} 1140 -400 0 1 {name=p44 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1060 -400 0 0 {name=p45 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1100 -200 0 0 {name=p46 sig_type=std_logic lab=0}
C {level_shifter.sym} 1500 -300 0 0 {name=xshift_az1o}
C {lab_pin.sym} 1380 -300 0 0 {name=p47 sig_type=std_logic lab=DAZ1O}
C {lab_pin.sym} 1620 -340 0 1 {name=p48 sig_type=std_logic lab=AZ1O}
C {lab_pin.sym} 1620 -260 0 1 {name=p49 sig_type=std_logic lab=AZ1OB}
C {lab_pin.sym} 1540 -400 0 1 {name=p50 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1460 -400 0 0 {name=p51 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1500 -200 0 0 {name=p52 sig_type=std_logic lab=0}
C {level_shifter.sym} 1900 -300 0 0 {name=xshift_az2}
C {lab_pin.sym} 1780 -300 0 0 {name=p53 sig_type=std_logic lab=DAZ2}
C {lab_pin.sym} 2020 -340 0 1 {name=p54 sig_type=std_logic lab=AZ2}
C {lab_pin.sym} 2020 -260 0 1 {name=p55 sig_type=std_logic lab=AZ2B}
C {lab_pin.sym} 1940 -400 0 1 {name=p56 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1860 -400 0 0 {name=p57 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1900 -200 0 0 {name=p58 sig_type=std_logic lab=0}
C {vsource.sym} 1000 200 0 0 {name=vclrb value="pulse(\{dvdd\} 0 20n 1n 1n 100n \{period\} \{periods\})" savecurrent=false}
C {lab_pin.sym} 1000 170 0 0 {name=p59 sig_type=std_logic lab=CLRB}
C {lab_pin.sym} 1000 230 0 0 {name=p60 sig_type=std_logic lab=0}
C {vsource.sym} 1200 200 0 0 {name=vdaz2 value="pulse(\{dvdd\} 0 220n 1n 1n \{period-215n\} \{period\} \{periods\})" savecurrent=false}
C {lab_pin.sym} 1200 170 0 0 {name=p61 sig_type=std_logic lab=DAZ2}
C {lab_pin.sym} 1200 230 0 0 {name=p62 sig_type=std_logic lab=0}
C {vsource.sym} 1400 200 0 0 {name=vdaz1 value="pulse(\{dvdd\} 0 240n 1n 1n \{period-237n\} \{period\} \{periods\})" savecurrent=false}
C {lab_pin.sym} 1400 170 0 0 {name=p63 sig_type=std_logic lab=DAZ1}
C {lab_pin.sym} 1400 230 0 0 {name=p64 sig_type=std_logic lab=0}
C {vsource.sym} 1600 200 0 0 {name=vphi2 value="pulse(\{dvdd\} 0 243n 1n 1n \{period-234n\} \{period\} \{periods\})" savecurrent=false}
C {lab_pin.sym} 1600 170 0 0 {name=p65 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1600 230 0 0 {name=p66 sig_type=std_logic lab=0}
C {vsource.sym} 1800 200 0 0 {name=vphi2b value="pulse(0 \{dvdd\} 243n 1n 1n \{period-234n\} \{period\} \{periods\})" savecurrent=false}
C {lab_pin.sym} 1800 170 0 0 {name=p67 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1800 230 0 0 {name=p68 sig_type=std_logic lab=0}
C {vsource.sym} 1000 500 0 0 {name=vdaz1o value="pulse(\{dvdd\} 0 245n 1n 1n \{period-244n\} \{period\} \{periods\})" savecurrent=false}
C {lab_pin.sym} 1000 470 0 0 {name=p69 sig_type=std_logic lab=DAZ1O}
C {lab_pin.sym} 1000 530 0 0 {name=p70 sig_type=std_logic lab=0}
C {vsource.sym} 1200 500 0 0 {name=vshunt value="pulse(0 \{dvdd\} 248n 1n 1n \{period-249n\} \{period\} \{periods\})" savecurrent=false}
C {lab_pin.sym} 1200 470 0 0 {name=p71 sig_type=std_logic lab=SHUNT}
C {lab_pin.sym} 1200 530 0 0 {name=p72 sig_type=std_logic lab=0}
C {vsource.sym} 1400 500 0 0 {name=vphi3 value="pulse(0 \{dvdd\} 250n 1n 1n \{period-243n\} \{period\} \{periods\})" savecurrent=false}
C {lab_pin.sym} 1400 470 0 0 {name=p73 sig_type=std_logic lab=PHI3}
C {lab_pin.sym} 1400 530 0 0 {name=p74 sig_type=std_logic lab=0}
C {vsource.sym} 1600 500 0 0 {name=vphi3b value="pulse(\{dvdd\} 0 250n 1n 1n \{period-243n\} \{period\} \{periods\})" savecurrent=false}
C {lab_pin.sym} 1600 470 0 0 {name=p75 sig_type=std_logic lab=PHI3B}
C {lab_pin.sym} 1600 530 0 0 {name=p76 sig_type=std_logic lab=0}
C {vsource.sym} 1800 500 0 0 {name=vblankb value="pulse(0 \{dvdd\} \{blank\} 1n 1n \{period-blank-1n\} \{period\} \{periods\})" savecurrent=false}
C {lab_pin.sym} 1800 470 0 0 {name=p77 sig_type=std_logic lab=BLANKB}
C {lab_pin.sym} 1800 530 0 0 {name=p78 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -800 1000 0 0 {name=settings only_toplevel=false value="* OUT stands at VREF through each reset and then ramps at 0.5 V/us. In
* the delay run each period lasts 3 us, so that a slow latch edge still
* falls within it. The latches are blanked until 400 ns after PHI3, by
* which time the second stage of the upper comparator has left its
* auto-zero level for its idle side.
.param dvdd=\{vdd\} vthp=2.1 vthn=1.1 blank=650n
.param period=3u periods=2
.option gmin=1e-15 abstol=1e-15"}
C {devices/code_shown.sym} 0 1000 0 0 {name=control only_toplevel=false value=".control
set num_threads=1

* Steps of 0.5 ns hold the delays to about 0.5 ns.
tran 0.1n 6u 0 0.5n

meas tran dvdd_level find v(DVDD) at=400n
let half = dvdd_level/2
echo \\"dvdd_v = $&dvdd_level\\"

meas tran up_crossing when v(OUT)=v(VTHP) rise=1
meas tran up_edge when v(UP)=$&half rise=1 from=651n
meas tran dn_crossing when v(OUT)=v(VTHN) fall=1
meas tran dn_edge when v(DN)=$&half rise=1 from=3.651u
let up_delay = 1e9*(up_edge-up_crossing)
let dn_delay = 1e9*(dn_edge-dn_crossing)
echo \\"delay_ns = $&up_delay\\"
echo \\"delay_ns = $&dn_delay\\"

* six resets at 0.8 MHz, OUT ramping 0.4995 V up and down in turn
alterparam period=1.25u
alterparam periods=6
reset
alter @vout[pwl] = [ 0 1.6 0.251u 1.6 1.250u 2.0995 1.270u 1.6 1.501u 1.6 2.500u 1.1005 2.520u 1.6 2.751u 1.6 3.750u 2.0995 3.770u 1.6 4.001u 1.6 5.000u 1.1005 5.020u 1.6 5.251u 1.6 6.250u 2.0995 6.270u 1.6 6.501u 1.6 7.500u 1.1005 ]
tran 0.1n 7.5u 0 2n
meas tran avdd avg i(vavdd) from=2.5u to=7.5u
let avdd_current = -1e6*avdd
echo \\"avdd_ua = $&avdd_current\\"

* a period at 100 pA on 600 fF each way, OUT ramping 0.51 V from VREF in
* 3.06 ms after each of two resets
alterparam period=3.4m
alterparam periods=2
reset
* The latch edges fall inside steps of a microsecond, where the trapezoidal
* rule rings on Q and counts edges that are not there. The option must
* follow the reset, which restores the netlist's own.
option method=gear
alter @vout[pwl] = [ 0 1.6 0.251u 1.6 3.06025m 2.11 3.4m 2.11 3.40002m 1.6 3.40025m 1.6 6.46025m 1.09 ]
tran 100n 6.8m 0 1u

meas tran vthp_level find v(VTHP) at=1u
meas tran vthn_level find v(VTHN) at=1u
echo \\"vthp_v = $&vthp_level\\"
echo \\"vthn_v = $&vthn_level\\"
set wr_singlescale
set wr_vecnames
wrdata slow.txt v(OUT) v(UP) v(DN) v(BLANKB)
.endc"}
