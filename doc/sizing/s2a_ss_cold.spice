S2a on-resistance at ss, -40 C, gate at 3.135 V, VCMD 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice ss
.temp -40
.param supply=3.135 vcmd=1.8 width=2 half={width/2}
.option gmin=1e-15 abstol=1e-15

* main device from IN (b) to VCMD (a), body on VCMD
Vphi phi 0 {supply}
Vphib phib 0 0
Va a 0 {vcmd}
Vb b 0 {vcmd + 1m}
Xmain b phi a a sky130_fd_pr__nfet_g5v0d10v5 w={width} l=0.5 nf=1

* half-size dummies, off
Xdummy_source a phib a a sky130_fd_pr__nfet_g5v0d10v5 w={half} l=0.5 nf=1
Xdummy_drain b phib b a sky130_fd_pr__nfet_g5v0d10v5 w={half} l=0.5 nf=1

.control
set num_threads=1
foreach w 1.6 1.8 2 2.2 2.4
  alterparam width=$w
  alterparam half=$w/2
  reset
  op
  let ron = 1m / -i(vb)
  let tau_ns = ron * 6.6p * 1e9
  let vth = @m.xmain.msky130_fd_pr__nfet_g5v0d10v5[vth]
  let rgds = 1 / @m.xmain.msky130_fd_pr__nfet_g5v0d10v5[gds]
  let weff_um = @m.xmain.msky130_fd_pr__nfet_g5v0d10v5[weff] * 1e6
  let leff_um = @m.xmain.msky130_fd_pr__nfet_g5v0d10v5[leff] * 1e6
  echo w_um = $w
  print ron tau_ns vth rgds weff_um leff_um
end

* model parameters of the chosen width, for the hand estimate
alterparam width=2
alterparam half=1
reset
op
showmod m.xmain.msky130_fd_pr__nfet_g5v0d10v5 : u0 ute tnom toxe
.endc
.end
