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

Every auto-zero switch is a `compensated_switch_t`. Two pfets of 0.84/0.5 µm in series run from the gate node A to the stage output B through the inner net M, and an nfet of 0.84/0.5 µm pulls M to VSS while the switch is open. The pfet on A has a dummy of 0.6/0.5 µm with both terminals on A. Its width was set on the offset bench of the stand-in comparator, at the middle of the range over the corners and both AVDD limits, and it is `T_SWITCH_DUMMY_WIDTH` in the primitive spec, from which the generator and the layout check take it. A carries only p+ diffusion, 0.59 µm² in three regions, and the first stage's gate.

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

The auto-zero of each stage ends in the order of the changes to the plan. The gate-side pfet opens first, the outer pfet after it and the shunt closes last. The second stage is released first, so that the disturbance of its release has settled in the first stage's loop before the first stage's charge is fixed.

| Step | Edge | Action |
|---|---|---|
| 1 | DAZ2 falls | the second stage's dummy turns on and its gate-side pfet opens |
| 2 | DAZ1 falls, at least 20 ns later | the first stage's dummy turns on and its gate-side pfet opens, and the second stage's outer pfet opens. The charge on G1 is fixed |
| 3 | PHI2 falls, 3 ns later | the plate leaves VTH |
| 4 | DAZ1O falls, 5 ns after DAZ1 | the first stage's outer pfet opens |
| 5 | SHUNT rises, 3 ns later | both midpoints are pulled to VSS |
| 6 | PHI3 rises | the plate follows SIG |
| 7 | BLANKB rises, about 150 ns later | the latch may be set |

Inside each shifter the falling output Y leads the rising output YB by 0.59 ns to 0.87 ns over the corners and supply pairings, so the dummy's edge leads the edge of its gate-side pfet without a phase of its own. A reset begins in the reverse order. SHUNT falls, DAZ1O, DAZ1 and DAZ2 rise, PHI3 falls and PHI2 rises, and CLRB pulses low while BLANKB is low.

## Layout

The three blocks are drawn by `nitlay/comparator.py`, which shares its placement and channel routing with the headstage generator through the `BlockLayout` class of `nitlay/block.py`. In each comparator the first stage, the capacitors, the second stage and the latch stand in one row, each T-switch stands beside the gate column of its stage with its ring side towards it, and the plate switches stand at the left. Every port is labelled at the left edge, and G1, Y1, G2, Y2 and PLATE are labelled in the top cell for the benches. In `window_comparator` the falling comparator is mirrored and set back to back with the rising one, so that they share every track but VTH and Q. The generator refuses a plan that brings a phase wire within 3 µm of G1 or G2.

| Block | Area (µm²) | Wiring (fF) |
|---|---|---|
| `comparator` | 15,628 | 723 |
| `comparator_falling` | 16,422 | 798 |
| `window_comparator` | 32,049 | 1,520 |

G1 and G2 are 42.2 µm long. In the extracted `comparator` G1 sees 0.23 fF to AZ1, 0.06 fF to AZ1B, 0.03 fF to SHUNT, 0.02 fF to AZ1OB, 0.19 fF to Y1 and none to the plate or latch phases. Inside the T-switch the track of M stands behind that of B, because M falls to VSS after the charge on A is fixed, and 0.67 fF from A to M moved the offset by several millivolts in the first extracted runs. With B's track between them A sees 0.37 fF of M.
