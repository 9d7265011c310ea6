# Headstage

## Design

The headstage integrates the input current on a feedback capacitor with a cascoded inverter that is auto-zeroed through a 1 pF sampling capacitor, as in "An Integrated Patch-Clamp Amplifier in Silicon-on-Sapphire CMOS", sections II and III. It is built from the primitives, each as a subcell of one layout.

| Instance | Cell | Connections |
|---|---|---|
| inverter | `cascode_inverter` | G to Y, biased by VBN and VCP |
| capacitors | `mim_array` | Cs from IN to G, Cf60 from IN to OUT, Cf540 from IN to OUT540 |
| s1 | `compensated_switch_p` | S1 from G to Y, on while PHI1B is low |
| s2a | `compensated_switch_pwell` | S2a from IN to VCMD, on while PHI2 is high, in a p-well on VCMD |
| s2b | `compensated_switch_tg` | S2b from OUT to VREF, on while PHI2 is high |
| s3 | `compensated_switch_tg` | S3 from Y to OUT, on while PHI3 is high |
| range_out | `compensated_switch_tg` | OUT540 to OUT while RANGE is high |
| range_vref | `compensated_switch_tg` | OUT540 to VREF while RANGE is low |

With RANGE high Cf is 600 fF, and with RANGE low Cf540 keeps one plate on IN and the other on VREF, so Cf is 60 fF and no switch diffusion is added at IN. VBN and VCP are pins. The front end feeds them from a mirror that serves the headstage alone, as the section on the 60 fF range explains. Every switch has half-size dummies on the complementary phase, so both phases of each switch are pins as well.

The schematic `xschem/headstage.sch` is drawn with the signal flowing from IN through Cs to the inverter and through S3 to OUT, with Cf above the inverter and each switch where it acts.

## Ports

| Port | Direction | Description |
|---|---|---|
| AVDD, VSS | supply | analog supply, ground and substrate |
| IN | inout | current input, clamped to VCMD during reset |
| OUT | output | integrator output, for the window comparators. It is no front-end pin |
| VCMD | input | clamp potential, and the p-well of S2a |
| VREF | input | reset level of OUT |
| VBN, VCP | input | current-source and cascode bias from the mirror |
| RANGE, RANGEB | input | static range select and its complement, high for 600 fF |
| PHI1, PHI1B | input | auto-zero phase and complement |
| PHI2, PHI2B | input | clamp phase and complement |
| PHI3, PHI3B | input | integration phase and complement |

## Phases

| Interval | PHI1 | PHI2 | PHI3 | State |
|---|---|---|---|---|
| reset | high | high | low | G and Y at the trip point, IN at VCMD, OUT at VREF |
| end of reset, first step | falls | high | low | the charge on G is fixed |
| second step | low | falls | low | IN and OUT are released |
| integration | low | low | rises | the loop is closed through Cf |

The benches use 10 ns between the three edges, with 2 ns edges, after a reset of 250 ns. In the front end the headstage's PHI2 is a phase of its own, which falls 4 ns after the comparators' PHI2 and 3 ns before PHI3, so that OUT is held at VREF while the comparators release their plates (comparator design note). The input current flows on through the reset, and whatever reaches IN while S2a is closed goes into VCMD.

## Layout

The layout is drawn by `nitlay/block.py`, which reads the size, ports and metal of each subcell from its saved Magic cell, places the subcells and routes them in three channels of metal4 tracks with metal3 columns. The outline is 207.97 µm by 100.91 µm, or 20,986 µm² in `signoff run`.

| Item | Place |
|---|---|
| `mim_array` | at the left, 96.8 µm by 90.5 µm |
| S2a | in a slot left of the array, 5 µm from it for the deep n-well |
| inverter | right of the array, mirrored so that its trunks face the array |
| S1 | above the inverter, with its A and B trunks on the columns of the inverter's G and Y trunks |
| S2b, S3, range switches | in a row below the middle channel |

G runs from the Cs trunk of the array in 6.3 µm of metal4 to one straight metal3 column between the inverter's G trunk and S1's A trunk. IN leaves the array's spine through a free row gap and runs down S2a's B trunk. G is the shortest routed net at 28.2 µm and IN the next at 37.9 µm, and no phase wire comes within 3 µm of either. `python -m nitlay.block --cells build/mag` prints the lengths, the generator refuses a plan that brings a phase wire closer, and `tests/test_block.py` holds G and IN as the two shortest nets. The trunks of the inverter and of S1 have a supply trunk between G and Y, and the trunks of S2a put the phases farthest from IN.

The area is well above the plan's estimate of 4,500 µm² for the headstage (2,000 µm² of MiM and 2,500 µm² of devices, switches and rings). The MiM array alone is 8,774 µm², since its dummy ring uses full units, and the inverter and the six switch cells take 4,434 µm². The channels, the space kept around the deep n-well of S2a and the empty space take the remaining 7,778 µm². A dummy border 2 µm wide instead of full units would save about 3,000 µm² of the array, by arithmetic on the drawn plates, and it has not been drawn. The channel row of the specification allows 50,000 µm² for the headstage, both comparators and the sequencer.

`signoff run` finds the headstage clean in DRC, and LVS matches 87 devices and 16 ports. `make check-layout` finds the closed ring and dummies of every structure of every subcell instance in the headstage, the deep n-well of S2a closed in its n-tap ring, and the MiM pattern.

## Benches

The benches drive the phases and the input current from ideal sources, with 5 pF from IN to VSS as the source capacitance, and bias the headstage from the `mirror` cell with 250 nA. They run on the extracted netlists.

| Bench | Measures |
|---|---|
| integrate | a reset, then OUT's ramp at ±100 pA, ±3 nA, ±100 nA and ±300 nA on 600 fF and ±30 nA on 60 fF. A line fitted to OUT over a settled part of each ramp gives the slope and its value at the PHI3 edge. A reference `cap_mim_m3_1` of the drawn Cf geometry, charged by a known current in the same run, gives C_ref at the run's cap corner |
| settle | PHI1 and PHI2 held high, a 10 mV step of VCMD, the time constant of IN following it through S2a |
| leakage | the 60 fF range with no source current, a reset, then OUT's drift over 2 ms |

`nitlay/post.py` computes these figures from what the benches print.

| Figure | Definition |
|---|---|
| slope_error_pct | worst \|slope · C_ref / I − 1\| over the 600 fF runs |
| start_offset_mv | worst \|OUT − VREF\| of the fitted line at the PHI3 edge, at ±100 pA |
| g_step_mv | the step of G when S1 opens, the largest of the 600 fF runs |
| lag_pct | the rise of the fitted start over the ±100 pA start is the lag. Its part at 100 nA that a line through the 3 nA and 300 nA lags of the same polarity does not explain, over C_ref · 0.5 V, worse polarity |
| in_error_mv | worst \|IN − VCMD\| just as PHI2 falls |
| tau_ns | time for IN to reach 63.2 % of the VCMD step |
| leak_pa | −Cf60 · dOUT/dt over the last 1.5 ms, with Cf60 = 60.06 fF, positive into IN as an input current would be |

The integrate bench's runs at ±30 nA on 60 fF are characterised only. Where the charge steps carry OUT out of the 1.1 V to 2.1 V window over the fit, their slope is not given. The range60 bench of the next section holds the 60 fF range to its job.

## Results

The figures are from `signoff sim signoff/nitlay.toml integrate --samples 0`, `... settle --samples 0` and `... leakage --samples 0` on the extracted netlists, on the commit that added this note. `signoff run` judges the same rows.

| Figure | Row (own) | Limit | tt | ss_cold | ff_hot | ff_hot_high |
|---|---|---|---|---|---|---|
| slope_error_pct | headstage_slope | 1.3 % | 5.34 | 4.14 | 7.98 | 9.37 |
| start_offset_mv | headstage_start_offset | 8 mV | 14.7 | 8.24 | 18.1 | 23.8 |
| lag_pct | headstage_lag | 0.3 % | 0.68 | 0.37 | 1.44 | 1.86 |
| tau_ns at VCMD 1.4 V / 1.8 V | s2a_settling | 30 ns | 10.6 / 16.0 | 10.5 / 21.1 | 13.1 / 20.5 | 10.6 / 14.1 |
| leak_pa | input_leakage (stretch) | ±1 pA | 0.016 | 0.016 | 0.16 | 0.15 |
| g_step_mv | | | −0.51 | −0.46 | −0.52 | −0.52 |
| in_error_mv | | | 0.69 | 0.74 | 0.85 | 0.66 |
| slope_error_60_pct | | | 48.9 | 30.3 | 56.3 | OUT leaves the window |

S2a settles within its 30 ns at every corner and both ends of the VCMD range, and the input leakage is a sixth of the stretch row at 85 °C. The slope, start offset and lag miss the rows that the plan's budgets set, and the next section gives the reasons. The calibration of build step 6 fits each polarity's Cf·ΔV and constant time, so the slope and the start offset are calibrated away, and they count against the calibrated-gain row of 10 %. The lag is what the calibration cannot absorb, and it counts against the f-versus-I row of 1 %.

The integrate bench was also run at ss_cold with VCMD at 1.4 V and 1.8 V (`signoff sim signoff/nitlay.toml integrate --corner ss_cold --samples 0 --at vcmd=1.4,1.8`), which is outside CI.

| VCMD | slope_error_pct | start_offset_mv | g_step_mv | lag_pct | in_error_mv |
|---|---|---|---|---|---|
| 1.4 V | 4.14 | 8.17 | −0.455 | 0.372 | 0.58 |
| 1.6 V | 4.14 | 8.24 | −0.462 | 0.371 | 0.74 |
| 1.8 V | 4.14 | 8.33 | −0.471 | 0.372 | 1.07 |

The clamp potential barely moves the figures, as expected with S2a in a p-well that follows VCMD.

## The 60 fF range

On 60 fF a move of G is seen at OUT multiplied by (5 pF + Cs + Cf)/Cf, about 100, against about 11 on 600 fF. When S3 closes, Y steps from the trip point to OUT, about 1 V at ff_hot_high, and through the current source and the cascode of the inverter the step moves VBN and VCP. Each moves the trip point until its line recovers, and OUT follows the trip point a hundredfold. With the comparators and the ladder's followers on the same lines, which answer with their own currents, the lines recover over microseconds, and OUT came within 6.9 mV of VTHP about 0.85 µs after PHI3 at ff_hot_high with no input, in the bench below on an earlier timing with one PHI2 for all blocks.

The front end therefore feeds the headstage from a mirror that serves it alone, and no other block connects to its VBN or VCP. IBIAS enters the headstage's `mirror` cell, and a copy of it feeds a second `mirror` cell for the window comparator and the trim ladder's followers (changes to the plan). The second mirror and the copy draw about 0.75 µA more than one shared mirror, which the supply budget of build step 6 must carry. The benches stand in for each mirror's input with an ideal 250 nA source. The split also keeps the comparators' first stages, whose currents follow OUT near a compare voltage, from moving the headstage's trip point, which on one mirror made OUT swing about its ramp by up to 30 mV on 600 fF (comparator design note).

The bench `xschem/tb/range60.sch` holds the range to its job. It runs the extracted headstage with RANGE low, the extracted window comparator with its three level shifters, and the extracted trim ladder at the trim pick's codes (15/15 at tt, 30/23 at ss_cold, 29/23 at ff_hot and 1/8 at ff_hot_high), biased as above. IN has 5 pF to VSS, and VCMD and VREF are 1.6 V. The phases are those of the front end, the comparators' end-of-reset timing with the headstage's PHI1 at 13 ns and its own PHI2 at 27 ns (comparator design note). Each case is one integration from a reset, with no input, ±100 pA or ±3 nA, and ends when a latch sets.

| Figure | Definition | Row (own) | Limit |
|---|---|---|---|
| misfires | cases in which a latch set without input, the latch of the other side set first, or the right latch did not set | range60_misfires | 0 |
| margin_mv | least distance of OUT from a compare voltage that the current does not drive it to, from the comparators' PHI2 to the first latch edge | range60_margin | 7 mV |
| settled_mv | OUT − VREF 20 µs after PHI3, with no input | | |
| charge_ratio | \|I\| times the time from PHI3 to the latch's edge, over 60.06 fF times the compare voltage's distance from VREF | | |

The limit of 7 mV is the threshold row's 5 mV, by which a compare voltage may lie nearer, and the comparator offset row's 2 mV, by which its comparator may fire early, since the runs have nominal devices. The figures below are from `signoff sim signoff/nitlay.toml range60 --samples 0` on the commit that added this section.

| Figure | tt | ss_cold | ff_hot | ff_hot_high |
|---|---|---|---|---|
| misfires | 0 | 0 | 0 | 0 |
| margin_mv | 231.6 | 223.9 | 223.0 | 160.5 |
| settled_mv | 99.2 | 36.7 | 130.5 | 178.6 |
| charge_ratio at +100 pA, −100 pA | 1.50, 1.00 | 1.49, 1.28 | 1.43, 0.83 | 1.53, 0.72 |
| charge_ratio at +3 nA, −3 nA | 1.68, 1.13 | 1.64, 1.39 | 1.63, 0.98 | 1.74, 0.87 |

OUT floats for 3 ns between the headstage's PHI2 and PHI3, and the edges pull it down by about 0.28 V, which sets the least margin at tt, ss_cold and ff_hot. When S3 closes, Y and OUT share their charge and OUT steps up by about 0.25 V at ff_hot_high. The headstage's own VBN and VCP dip by 35 mV and 78 mV and recover within about 0.3 µs, and OUT peaks 0.16 V above its settled level 0.14 µs after PHI3 and settles over about 3 µs, 160.5 mV from VTHP at the least. OUT then stands 37 mV to 179 mV above VREF. It comes from the terms of the 600 fF range's start offset, G's coupling to Y and S1's charge, on the larger factor of the 60 fF range. The period of each polarity is therefore far from Cf·ΔV/I, and it also carries the slope error of the integrate bench's 60 fF runs. The range is held to fire on the right side only, and the calibration of build step 6 must fit it on its own.

## Feedback capacitance from G

Any capacitance from G to Y, OUT or OUT540 acts as feedback capacitance, multiplied by the capacitance at IN over Cs. The loop holds G still, so charge that OUT couples into G must be returned through Cs, which moves IN, and the source capacitance and Cf follow IN. With 5 pF at IN the factor is (Cs + 5 pF + Cf)/Cs, about 6.6 at tt and 7.3 at the cap-low corner. The same factor applies to charge put on G, for instance by S1 when it opens, so a charge q on G moves OUT by about 6.6 · q / Cf. The plan gives 5.6 for this factor, which leaves out Cs itself.

The extracted headstage holds 1.14 fF from G to Y (0.73 fF of it inside the S1 cell, between the source and drain of its pfet), 0.78 fF from G to OUT540 and 0.58 fF from G to OUT, both inside the MiM array. Together they act as about 16 fF of extra Cf at tt. The array's own wiring adds 9.3 fF of Cf (the design note on the MiM array), and both together are 4.3 % of 600 fF, against the 4.4 % to 4.5 % that the integrate bench reads at ±100 pA to ±100 nA at tt. The first layout had the G and Y trunks side by side and read 1.50 fF from G to Y, 4.8 % of slope and 17.2 mV of start offset at tt.

The same capacitance from G to Y sets most of the start offset. Y moves from the trip point to VREF when the loop closes, which at tt is 0.69 V, and 1.14 fF over that swing puts 0.78 fC on G, or 8.6 mV at OUT. The G step of −0.51 mV left by S1 on about 1.1 pF at G is another 0.56 fC, or 6.2 mV. Together they give 14.8 mV against the 14.7 mV read at tt. The finite gain adds about 1 mV.

## Hand checks

| Figure | Hand calculation | Bench |
|---|---|---|
| slope | 100 nA on the drawn 600.2 fF is 166.6 V/ms. The tests of `nitlay/post.py` hold this figure, a factor of 2 and the wrong sign | the extracted excess above is explained within 0.2 % |
| tau at ss_cold, VCMD 1.8 V | S2a's 3.91 kΩ from its sizing deck (the design note on the compensated switch) times 5.7 pF, which is 5 pF, Cf and the wiring at IN at the cap-high corner, is 22.3 ns. Cs does not count, because G follows IN through the auto-zeroed inverter during the step | 21.1 ns |
| leak_pa at ff_hot | a second simulation of S1's two devices on G, with their extracted junction areas, at ff, 85 °C, G at the trip point of 2.279 V and Y at 1.85 V, gives 30.8 fA into G, and 225 fA at the input with the factor 7.3 of the cap-low corner. The junctions of S2a on IN sit within a millivolt of their p-well | 0.16 pA, which is 0.18 pA with the effective Cf60 of the extracted layout instead of the drawn 60.06 fF |

## Lag

The lag study ran edited copies of the extracted integrate decks with ngspice, one thread each, removing single coupling capacitors, holding bias nets stiff or changing the inverter, and read each copy with `nitlay/post.py`. Its scripts were not kept in the repository, and the figures below are its results.

When S3 closes, Y moves from the trip point to OUT, and OUT steps by about 100 mV at either polarity. The same step of Y pulls VBN down by 23 mV and VCP by 55 mV through the current source and the cascode, and both recover over about 300 ns. The loop's slow mode has a time constant of about 200 ns at ff_hot and 165 ns at tt, from fits to G and OUT and from a small charge packet, which agrees with C_L/(gm·β) by hand (664 fF, 40 µS and 0.084 at ff_hot give 197 ns). At −300 nA the fit window starts 3.4 time constants after PHI3, the common transient and the ramp's own lag add, and the line extrapolated back to PHI3 magnifies what is left of them. That is most of the 1.44 % at ff_hot.

| Change at ff_hot | lag_pct | Cost |
|---|---|---|
| none | 1.44 % | |
| the native cascodes on a gate net of their own, filtered from VBN (ideal 100 MΩ and 2 pF in the study) | 0.66 % | a pseudo-resistor and about 2 pF, no current |
| the load at Y and OUT halved | 0.97 % | layout |
| Cs of 2 pF | 1.31 % | about 1,400 µm² more MiM |
| the inverter at 5 µA, schematic | 0.26 % | 2.5 µA more |
| the filtered cascode gates and the inverter at 5 µA | 0.24 % (0.38 % at ff_hot_high) | 2.5 µA more |

Even with the transient gone, the settled lag of the subthreshold law is 0.44 % at ff_hot and 0.33 % at tt, above the 0.3 % of the plan's budget. The budget took 5.65 pF at IN and the plain input current. The built loop has 6.3 pF in effect, since the 99 fF on G counts 6.6 times, the inverter delivers 1.33 times the input current because of the load at Y and OUT, and its I/gm is 63 mV at 85 °C. Meeting 0.3 % takes about 5 µA in the inverter, which the 10 µA supply row cannot carry beside the plan's 9.7 µA worst case. This conflict between two budgets of the plan is recorded in the design review (finding H4) and is not settled in this step.

The same study split the start offset at +100 pA and tt into 8.1 mV from G to Y, 5.5 mV from the wiring of PHI1 and PHI1B to G (0.217 fF and 0.044 fF, which do not cancel), −1.0 mV from S1's devices and dummies, 1.1 mV of finite gain and 0.9 mV of the rest. So the step that S1 leaves on G comes almost wholly from the phase wiring, not from the channel charge.

## Not met

| Row | Worst | Reason |
|---|---|---|
| headstage_slope | 9.37 % at ff_hot_high | feedback capacitance of the MiM wiring and of G's coupling times 6.6, and the unsettled −300 nA ramp |
| headstage_start_offset | 23.8 mV at ff_hot_high | G to Y coupling over Y's move from the trip point to VREF, and the phase wiring at G, both times 6.6 |
| headstage_lag | 1.86 % at ff_hot_high | the bias disturbance and the slow mode of the loop after S3 closes, and a static lag above the budget at 2.5 µA |

All three stand in `signoff/pending`. The integrate bench stops its ±300 nA runs at 1.25 µs. At the cap-low corners a headstage with less lag would carry OUT past the window edge before then, and the bench would refuse the run, so the stop has to move with such a change.
