# Comparator

## Design

Each comparator of the window watches the integrator output OUT against one compare voltage. It is auto-zeroed in every reset and fires a latch when OUT crosses the compare voltage during integration, as the window comparator section of the architecture describes it. The comparator that fires as its input rises, `comparator`, gives UP, and `comparator_falling`, which fires as its input falls, gives DN. The two differ only in their latch. `window_comparator` holds one of each on shared supplies, bias and phases.

| Instance | Cell | Connections |
|---|---|---|
| plate_threshold | `compensated_switch_tg` | PLATE to VTH while PHI2 is high |
| plate_signal | `compensated_switch_tg` | PLATE to SIG while PHI3 is high |
| capacitors | `comparator_capacitors` | Cs of cap_mim_m3_1 9.85 × 9.85 µm (about 200 fF) from PLATE to G1, and Cc of 2 × 2 µm from Y1 to G2 |
| first | `comparator_first_stage` | G1 to Y1, 0.5 µA |
| first_switch | `compensated_switch_t` | G1 to Y1, gate side on G1 |
| second | `comparator_second_stage` | G2 to Y2, 0.25 µA |
| second_switch | `compensated_switch_t` | G2 to Y2, gate side on G2 |
| latch | `comparator_latch_rising` or `comparator_latch_falling` | reads Y2, gives Q |

During a reset the plate stands on the compare voltage and each stage is shorted from output to input through its T-switch, so G1 and G2 settle at the trip points of their stages and Cs and Cc store the difference. During integration the plate follows OUT, and G1 moves by the plate's move times Cs over the whole capacitance at G1, about 0.96. The first stage is a cascoded inverter with 73 dB to 77 dB of gain at its trip point, so it leaves its rail only within a fraction of a millivolt of the stored level. The second stage takes the first stage's move through Cc and drives the latch.

### Gain stages

The stages are the integrator inverter's circuit at the comparator's sizes. A pfet_g5v0d10v5 input drives Y through a pfet cascode on VCP, and the load is a number of current-source units, each an nfet_g5v0d10v5 of 1/4 µm under an nfet_03v3_nvt of 1/0.9 µm on VBN. Each unit mirrors the mirror's single unit of 250 nA.

| Cell | Input | Cascode | Units | Current |
|---|---|---|---|---|
| `comparator_first_stage` | pfet 2/1 µm | pfet 2/1 µm | 2 | 0.5 µA |
| `comparator_second_stage` | pfet 1/1 µm | pfet 1/1 µm | 1 | 0.25 µA |

The first stage trips at 2.25 V at tt, 1.92 V at ss_cold, 2.23 V at ff_hot and 2.56 V at ff_hot_high, below the 2.8 V above which the T-switch's leak into the gate node turns over (changes to the plan, comparator auto-zero switches).

### T-switch

Every auto-zero switch is a `compensated_switch_t`. Two pfets of 0.84/0.5 µm in series run from the gate node A to the stage output B through the inner net M, and an nfet of 0.84/0.5 µm pulls M to VSS while the switch is open. The pfet on A has a dummy of 0.62/0.5 µm with both terminals on A. Its width was first set to 0.6 µm on the offset bench of the stand-in comparator, at the middle of the range over the corners and both AVDD limits, and then to 0.62 µm on the extracted offset bench, and it is `T_SWITCH_DUMMY_WIDTH` in the primitive spec, from which the generator and the layout check take it. A carries only p+ diffusion, 0.59 µm² in three regions, and the first stage's gate.

### Latches

The latch reads Y2 with a gate on DVDD that is blanked while BLANKB is low. `comparator_latch_rising` reads Y2 with a NAND2 of Y2 and BLANKB, whose output SETB sets a NAND SR latch. `comparator_latch_falling` reads Y2 with a NOR2 of Y2 and the inverse of BLANKB and inverts its output to SETB. During auto-zero Y2 rests near mid-rail, where both devices of an ordinary gate would conduct, but the blanked gate has one of its stacks open and holds SETB high (design review finding 13). A low CLRB clears Q. The latch's own feedback gives the hysteresis, so Q rises once however slowly Y2 passes the gate's threshold (finding 18).

## Ports

| Port | Direction | Description |
|---|---|---|
| AVDD, VSS | supply | analog supply and ground |
| DVDD | supply | logic supply of the latch |
| VBN, VCP | input | current-source and cascode bias from the mirror |
| SIG | input | the signal, OUT of the headstage |
| VTH | input | compare voltage, from a follower of the trim ladder |
| PHI2, PHI2B | input | plate on VTH while PHI2 is high (DVDD) |
| PHI3, PHI3B | input | plate on SIG while PHI3 is high (DVDD) |
| AZ1, AZ1B | input | auto-zero of the first stage (AVDD swing). AZ1B drives the gate-side pfet of the first stage and the outer pfet of the second, AZ1 the first stage's dummy |
| AZ1OB | input | outer pfet of the first stage (AVDD swing) |
| AZ2, AZ2B | input | gate-side pfet and dummy of the second stage (AVDD swing) |
| SHUNT | input | shunt nfets of both T-switches, high while they are open (DVDD) |
| BLANKB | input | blanks the latch's input gate while low (DVDD) |
| CLRB | input | clears Q while low (DVDD) |
| Q | output | high from the crossing until CLRB |

`window_comparator` has the same ports with OUT for SIG, VTHP and VTHN for the two compare voltages, and UP and DN for the two outputs.

The pfet gate lines swing from VSS to AVDD, so that no auto-zero pfet has its gate below its source when it is off. They come from three `level_shifter` cells driven by the DVDD phases DAZ1, DAZ1O and DAZ2. AZ1 and AZ1B are the outputs Y and YB of the shifter on DAZ1, AZ1OB is YB of the shifter on DAZ1O, and AZ2 and AZ2B come from DAZ2. The shifters belong to the reset sequencer of build step 6, and the benches instantiate them.

## Phase timing

The auto-zero of each stage ends in the order of the changes to the plan, and the table gives the one end-of-reset timing that every comparator bench uses. Times run from the fall of DAZ2, and every edge is a linear ramp of 1 ns from one rail to the other. The second stage is released first, so that the disturbance of its release has settled in the first stage's loop before the first stage's charge is fixed.

| Step | Time (ns) | Edge | Action |
|---|---|---|---|
| 1 | 0 | DAZ2 falls | the second stage's dummy turns on, and its gate-side pfet starts to open |
| 2 | 20 | DAZ1 falls | AZ1 turns the first stage's dummy on within about a nanosecond, and AZ1B starts to rise towards the gate-side pfet's off level |
| 3 | 23 | PHI2 falls | the plate leaves VTH |
| 4 | 25 | DAZ1O falls | the first stage's outer pfet starts to open |
| 5 | 28 | SHUNT rises | both midpoints are pulled to VSS |
| 6 | 30 | PHI3 rises | the plate follows SIG |
| 7 | 430 | BLANKB rises | the latch may be set |

Inside a shifter without load the falling output Y leads the rising output YB by 0.59 ns to 0.87 ns over the corners and supply pairings. Loaded by the lines of both comparators, AZ1B rises through half of AVDD 5.5 ns to 6.5 ns after AZ1 falls through it, over the corners, both AVDD limits and the samples of the ladder-driven offset bench below, which is after PHI2 has fallen. So the plate leaves VTH before the gate-side pfet of the first stage has opened, and the dummy draws its charge while that pfet still conducts. BLANKB rises 400 ns after PHI3, as in the delay bench, where each latch sets once. With BLANKB 150 ns after PHI3 the rising comparator sets its latch as blanking ends. In `signoff sim signoff/nitlay.toml delay --at blank=400n` UP had risen before OUT left VREF at ss_cold, and in the 100 pA periods at tt, ff_hot and ff_hot_high it rose about 3 ms before OUT reached VTHP. In the front end the headstage's PHI1 falls at 13 ns and its own PHI2 at 27 ns, and S3 closes with PHI3 at 30 ns (section on the offset driven by the headstage). A reset begins in the reverse order. From its start SHUNT falls at 0 ns, DAZ1O, DAZ1 and DAZ2 rise at 2 ns, 4 ns and 6 ns, PHI3 falls at 8 ns and PHI2 rises at 10 ns, CLRB is low from 20 ns to 120 ns while BLANKB is low, and DAZ2 falls again 220 ns after the start.

## Layout

The three blocks are drawn by `nitlay/comparator.py`, which shares its placement and channel routing with the headstage generator through the `BlockLayout` class of `nitlay/block.py`. In each comparator the first stage, the capacitors, the second stage and the latch stand in one row, each T-switch stands beside the gate column of its stage with its ring side towards it, and the plate switches stand at the left. Every port is labelled at the left edge, and G1, Y1, G2, Y2 and PLATE are labelled in the top cell for the benches. In `window_comparator` the falling comparator is mirrored and set back to back with the rising one, so that they share every track but VTH and Q. The generator refuses a plan that brings a phase wire within 3 µm of G1 or G2.

| Block | Area (µm²) | Wiring (fF) |
|---|---|---|
| `comparator` | 15,628 | 723 |
| `comparator_falling` | 16,422 | 798 |
| `window_comparator` | 32,049 | 1,520 |

G1 and G2 are 42.2 µm long. In the extracted `comparator` G1 sees 0.23 fF to AZ1, 0.06 fF to AZ1B, 0.03 fF to SHUNT, 0.02 fF to AZ1OB, 0.19 fF to Y1 and none to the plate or latch phases. Inside the T-switch the track of M stands behind that of B, because M falls to VSS after the charge on A is fixed, and 0.67 fF from A to M moved the offset by several millivolts in the first extracted runs. With B's track between them A sees 0.37 fF of M.

## Figures

All figures below are from `signoff sim signoff/nitlay.toml BENCH --samples 40` for the offset bench and `signoff sim signoff/nitlay.toml BENCH` for the droop and delay benches, on the extracted netlists at the corners and supplies that the rows name, as `signoff run` runs them. The offset bench (`xschem/tb/offset.sch`) holds one comparator of each kind, each on its own `mirror`, with the three level shifters driving both, as the reset sequencer will. After the release each plate waits 20 mV on its idle side until the latch's blanking ends 10 µs later. It then ramps at 1 mV/µs to 4 mV from its compare voltage, at 0.1 mV/µs through it, and at 1 mV/µs again to 20 mV on the other side, the rising comparator upwards and the falling one downwards, and the trip is read at the latch's edge. The fast parts let the bench read a trip of up to 20 mV, such as that of the dummy_removed fault, while the 8 mV in the middle are resolved to 0.005 mV. A trip in a fast part reads late by the latch's delay times 1 mV/µs, which was not measured for the fault's trips. A latch that is set when blanking ends or clear at the end of the ramp has tripped more than 20 mV away, and the run is refused. The rising comparator's figures keep the plain names, such as offset_mv, and the falling one's carry "falling", such as offset_falling_mv. The droop bench (`xschem/tb/droop.sch`) is the same circuit with each plate held 0.5 V on its idle side for 3 ms, and it reads the drift of G1 referred to the plate through G1's own step. The delay bench (`xschem/tb/delay.sch`) drives `window_comparator` from an ideal OUT.

### Offset

| Corner | Rising, mean ± 3σ of 40 samples (mV) | Falling, mean ± 3σ of 40 samples (mV) |
|---|---|---|
| tt | −0.51 ± 0.60 | +0.76 ± 0.47 |
| ss_cold | +0.30 ± 0.60 | +1.01 ± 0.47 |
| ff_hot | −1.13 ± 0.71 | +0.27 ± 0.62 |
| ff_hot_high | −0.09 ± 0.67 | +1.18 ± 0.62 |

On this bench, whose compare voltages are ideal sources, the rising comparator stays within ±2 mV with −1.85 mV at worst, and the falling one with +1.79 mV, which meets the locked row comparator_offset and the project's row comparator_falling_offset. The comparators do not meet the offset specification as the front end connects them, which the next section shows. The twin rows at both AVDD limits with nominal matching read the following.

| Corner | AVDD (V) | Rising (mV) | Falling (mV) |
|---|---|---|---|
| tt | 3.135 | −0.64 | +0.52 |
| tt | 3.465 | +0.14 | +1.18 |
| ss_cold | 3.135 | +0.33 | +1.03 |
| ss_cold | 3.465 | +0.46 | +1.57 |
| ff_hot, ff_hot_high | 3.135 | −1.11 | +0.23 |
| ff_hot, ff_hot_high | 3.465 | −0.06 | +1.14 |

The two kinds differ by about 1 mV, which is mostly the delay at this slow ramp, since a latch trips late in the direction of its ramp. The dummy was set to the width that centres the rising and falling comparators together over the corners. The offset moves by about 1 mV for each 0.1 µm of dummy width, and by 3 mV to 4 mV when one comparator instead of two loads the shifter lines. The load sets the edge rate of the lines and with it how the dummy's edge meets its pfet's edge, which we take to be the cause, although it was not separated from other effects of the load (design review finding C3).

The dummy_removed fault removes the gate-side dummy of every T-switch. On a patched copy at tt, `signoff sim signoff/nitlay.toml offset --corner tt` read the rising comparator at −7.35 mV and the falling one at −11.43 mV as mean − 3σ of 40 samples, and −6.45 mV to −7.46 mV and −10.65 mV to −11.55 mV at the AVDD limits, so comparator_offset fails as its [[fault]] entry asks. The earlier form of the bench began its ramps 5 mV away, and every run of this fault was refused there, because the latches had tripped before blanking ended.

### Offset with the compare voltages from the trim ladder

In the front end each compare voltage comes from a follower of the trim ladder, and the offset bench `xschem/tb/offset_ladder.sch` drives the comparators in that way. The extracted `trim_ladder`, both comparators and the mirror share one bias from 250 nA, and the ladder stands at the codes that the trim pick gives with nominal devices at the corner and supply of each run. The upper and lower codes are 15 and 15 at 3.3 V, 30 and 23 at 3.135 V (29 and 23 at 85 °C), and 1 and 8 at 3.465 V. The phases are those of the offset bench. Each SIG ramps as in the offset bench, against the compare voltage that the operating point leaves on an ideal hold, and the falling comparator waits on its idle side with its latch blanked until the rising comparator has passed its ramp. The offset is SIG at the latch's edge less the compare voltage on its pin averaged over the 20 µs before. The run takes steps of at most 0.2 µs with Gear integration, which resolves the slow part of the ramp to 0.02 mV, and edited copies of two runs with steps of 0.1 µs read within 0.05 mV of it.

The figures are from `signoff sim signoff/nitlay.toml offset_ladder --samples 40 --corner tt,ss_cold,ff_hot,ff_hot_high`, which runs the samples at every corner. `signoff run` runs the samples of the rows at tt only, since the bench takes about 23 s a run against 5 s for the offset bench (CI budget).

| Corner | Rising, mean ± 3σ of 40 samples (mV) | Falling, mean ± 3σ of 40 samples (mV) |
|---|---|---|
| tt | −1.99 ± 0.62 | −0.56 ± 0.48 |
| ss_cold | −0.64 ± 0.66 | +0.08 ± 0.56 |
| ff_hot | −2.85 ± 0.71 | −1.22 ± 0.60 |
| ff_hot_high | −2.76 ± 0.70 | −0.72 ± 0.58 |

| Corner | AVDD (V) | Rising (mV) | Falling (mV) |
|---|---|---|---|
| tt | 3.135 | −1.91 | −0.65 |
| tt | 3.465 | −1.90 | −0.31 |
| ss_cold | 3.135 | −0.65 | +0.04 |
| ss_cold | 3.465 | −0.79 | +0.30 |
| ff_hot, ff_hot_high | 3.135 | −2.84 | −1.21 |
| ff_hot, ff_hot_high | 3.465 | −2.77 | −0.77 |

The rising comparator misses ±2 mV at tt, ff_hot and ff_hot_high, by −3.56 mV at worst, while the falling one stays within it with −1.82 mV at worst. Both read more negative than on the offset bench, the rising one by 0.9 mV to 2.7 mV and the falling one by 0.9 mV to 1.9 mV in the means. When DAZ1 falls, AZ1 turns the first stage's dummy on within about a nanosecond, while the loaded AZ1B opens the gate-side pfet only 5.5 ns to 6.5 ns later. The dummy's charge is therefore drawn through Cs from the compare voltage as well as from the stage, and VTHP dips 14 mV to 19 mV. PHI2 lets the plate float 3 ns after DAZ1, before the gate-side pfet has opened, so G1 keeps the level of the dipped plate. With an ideal source the dummy's charge comes from the source at once, and the bench-sized dummy was set for that. At ff_hot and ff_hot_high VTHP also stands 0.54 mV above its settled level when the rising comparator trips, which adds to the error against the trimmed compare voltage but not to the offset on the pin. Design review finding C6 records the repairs that were tried.

### Offset driven by the headstage

In the front end SIG is the headstage's OUT. The bench `xschem/tb/offset_headstage.sch` runs the extracted headstage with RANGE high, the extracted window comparator with its three level shifters, and the extracted trim ladder at the trim pick's codes. The window comparator and the ladder share one mirror, and the headstage has a mirror of its own, as the front end must bias them (headstage design note, section on the 60 fF range). IN has 5 pF to VSS, and VCMD and VREF are 1.6 V. The comparators' phases have the timing of the phase table. The headstage's PHI1 falls at 13 ns, its PHI2 at 27 ns and its PHI3 with the comparators' at 30 ns, as the next paragraph explains. From rest, 2 nA into or out of IN brings OUT within 8 mV of the compare voltage, and then 55 pA moves it at about 0.1 mV/µs through it. The offset is OUT's line over the 23 µs before the latch's edge, at that edge, less the compare voltage on its pin averaged over the same time. The deviation is OUT's greatest distance from that line.

When PHI2 falls, each comparator's plate switch couples charge into SIG. With an ideal SIG this charge does no harm, but a source of some impedance lets SIG dip, and the dip reaches the floating plate through the open PHI3 switch while the loaded AZ1B still holds the gate-side pfet partly on (finding C6), so G1 keeps part of it. In the offset bench with the ladder, 200 kΩ between the ramp source and the falling comparator's SIG let SIG dip to −0.04 V at the fall of PHI2, left 4.6 mV more across Cs and moved the offset from −1.23 mV to −8.79 mV at ff_hot, and 20 kΩ moved it to −1.51 mV. If the headstage released OUT with the same edge, OUT would float until S3 closed and take the whole kick. The headstage's PHI2 therefore falls 4 ns after the comparators' PHI2, when AZ1B has risen to about half of AVDD (26.8 ns to 27.7 ns over the corners in this bench), and OUT is still held at VREF by S2b when the plates are released. A fall at 28 ns read within 0.1 mV of these figures. The reset sequencer of build step 6 gives the headstage this PHI2 of its own.

The figures are from `signoff sim signoff/nitlay.toml offset_headstage --samples 0`, with nominal devices.

| Corner | Rising (mV) | Falling (mV) | Deviation, rising and falling (mV) |
|---|---|---|---|
| tt | −2.40 | −0.69 | 0.68, 0.13 |
| ss_cold | −1.22 | −0.34 | 0.15, 0.33 |
| ff_hot | −3.11 | −1.28 | 0.24, 0.43 |
| ff_hot_high | −3.00 | −0.74 | 0.17, 0.46 |

`signoff sim signoff/nitlay.toml offset_headstage --samples 40 --corner ff_hot`, which CI does not run, read the rising comparator at −3.11 ± 0.64 mV and the falling one at −1.25 ± 0.53 mV (mean ± 3σ) at the corner where both read worst with nominal devices. The falling comparator meets ±2 mV, and the rising one misses it by about as much as with the ladder alone (finding C6).

If the headstage shares the comparators' mirror, the falling comparator's first stage draws a current from VBN and VCP that follows OUT as OUT nears VTHN, the headstage's trip point follows the lines, and OUT swings about its ramp by up to 30 mV in the same bench with one PHI2 for all blocks. The bias of the front end is therefore split as the headstage note says.

### Droop

| Corner | DVDD (V) | Rising (mV) | Falling (mV) |
|---|---|---|---|
| ff_hot | 3.135 | 0.70 | 0.58 |
| ff_hot | 3.465 | 0.71 | 0.58 |
| ff_hot_high | 3.135 | 0.70 | 0.58 |
| ff_hot_high | 3.465 | 0.71 | 0.58 |

The rows comparator_droop and comparator_falling_droop of 0.5 mV are not met. At tt and ss_cold the drift is 0.02 mV to 0.15 mV. At 85 °C the three p+ regions on G1 leak about 38 fA, and in the rising comparator the gate-side pfet adds about 9 fA, because its gate stands 1.5 V above its source. DVDD does not matter, since every pfet on the gate node is driven from AVDD.

### Delay, supply and the slow ramp

| Corner | UP delay (ns) | DN delay (ns) | AVDD at 0.8 MHz (µA) | Edges at 100 pA, UP and DN | UP at 100 pA (mV before VTHP) | DN at 100 pA (mV before VTHN) |
|---|---|---|---|---|---|---|
| tt | 244.8 | 515.3 | 2.91 | 1 and 1 | 0.26 | 5.93 |
| ss_cold | 251.4 | 480.1 | 2.83 | 1 and 1 | −0.56 | 4.06 |
| ff_hot | 236.4 | 506.9 | 2.81 | 1 and 1 | 1.27 | 6.24 |
| ff_hot_high | 238.2 | 549.2 | 3.02 | 1 and 1 | 0.19 | 7.11 |

The delay runs from OUT crossing the compare voltage at 0.5 V/µs to the latch's edge, in periods of 3 µs. The supply is the average AVDD current of the window comparator and its three shifters over four of six resets at 0.8 MHz, with the mirror on a source of its own. The project's rows comparator_delay of 20 ns and comparator_supply of 2.4 µA are not met, and comparator_single_edge is met. After a whole period at 100 pA the rising comparator trips within 1.3 mV of VTHP, which is its offset and its slow-ramp delay. The falling comparator, whose period follows an UP period, trips 4.1 mV to 7.1 mV early, because its auto-zero has not settled from the 1 V swing of its plate at the reset (design review finding C2). The bench counts latch edges with Gear integration in that run, since the trapezoidal rule rang on Q in steps of a microsecond and showed a second edge that was not there.

The first stage of each comparator idles at a rail, and after the crossing its drive grows only as fast as the ramp brings G1 past the trip point. The first stage's output therefore needs about √(2·n·U_T·C·ΔY/(I·s)) to come back, with C the load at Y1, ΔY its swing and s the ramp at G1. For the stand-in comparator at tt, with n·U_T = 70 mV from the input pfet's gm of 7.18 µS at 0.50 µA, 15 fF to 18 fF at Y1, ΔY = 0.88 V and s = 0.484 V/µs, this gives 87 ns to 95 ns, against 54.5 ns simulated from the crossing to Y1's trip point. The law overestimates, because Y1 leaves the rail about 100 ns before the crossing, but it shows the cause and the square-root dependence on the ramp. The extracted blocks are several times slower again, because Y1 and Y2 run 157 µm and 161 µm through the channels. Design review finding C1 records the study that looked for a faster front end.

### Offset against a hand calculation

For the stand-in comparator at tt, G1's capacitance is 200 fF / 0.968 ≈ 206.6 fF from the measured step of G1 against the plate. When the switch opened, G1 moved by −1.375 mV with the dummy and by +5.52 mV without it, which is −0.28 fC and +1.14 fC left on G1, and by hand +1.42 mV and −5.70 mV of offset. The offset ramp of the same stand-in printed +1.83 mV and −4.91 mV. The remaining 0.4 mV to 0.8 mV come from later events, the outer pfet's opening, the second stage and the plate switch. The dummy took 1.42 fC, against 1.05 fC of channel charge by hand (2.98 fF/µm² × 0.3 µm² × (2.25 V − 1.08 V)) and 1.24 fC of gate charge from the kit model. These stand-in runs were made while the benches were written and are not kept.

## Known weaknesses

On the offset bench, whose compare voltages are ideal sources, the comparators meet the locked offset row and the project's rows for the falling comparator's offset, both supply limits and the single edge. With the compare voltages from the trim ladder the rising comparator misses the ±2 mV of the offset rows at tt, ff_hot and ff_hot_high (finding C6). Driven by the headstage, as the front end connects them, the rising comparator misses them at tt, ff_hot and ff_hot_high, and the falling one meets them. The comparators do not meet the project's rows for droop, delay and supply, and the design review lists the causes as findings C1 to C6 of the comparator step. The T-switch's adoption condition in the changes to the plan is not met either, because the nominal offsets reach −1.11 mV and +1.57 mV with ideal compare voltages, and the dummy's width holds only for shifters loaded as in the bench and for a compare voltage that supplies the dummy's charge. The window comparator is 32,049 µm², far above the plan's estimate, and needs a compact layout before the channel of build step 6.
