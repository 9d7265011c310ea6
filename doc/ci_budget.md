# CI budget

CI must end within 60 minutes on a machine of two cores. Each bench's cost is measured when it is built, on the extracted netlist, and recorded here, so that the short forms of later benches can be planned against what is left.

## Build step 1

The machine of these measurements has 8 cores. Times are wall-clock seconds of single runs.

| What | Time (s) | Measured with |
|---|---|---|
| `make` from a clean tree (device cells, two layouts, three netlists) | 2.3 | `time make -j4` after `rm -rf build` |
| `signoff run signoff/nitlay.toml` | 21.5 | `/usr/bin/time` on the whole run |
| of which drc, lvs and pex of both cells | 11.2 | the check times in its report |
| of which the spec rows (gain bench, 4 corners and 40 samples) | 7.4 | the check time in its report |
| of which the input_l_halved fault (copy, rebuild, 40 samples) | 11.5 | the check time in its report |
| one gain-bench run of ngspice on the extracted netlists | 0.61 | `/usr/bin/time ngspice -b run.sp` in the run folder of `signoff sim` |
| one `signoff sim signoff/nitlay.toml gain --corner tt --samples 0`, with extraction | 3.5 | `/usr/bin/time` |
| `bash .ci/run` on a clean clone, with apt and pip installs | 49 | `/usr/bin/time bash .ci/run` |

Signoff spreads the runs of a check over the cores, so on two cores the spec and fault checks take up to four times as long, about 80 s together. The whole CI run of this step stays well under five minutes.

## Build step 2

Measured on the same 8-core machine after `compensated_switch_p`, `compensated_switch_tg` and `mim_array` were added.

| What | Time (s) | Measured with |
|---|---|---|
| `make test` after `make` (pytest, layout check, `signoff run`) | 54 | `time make test` |
| of which pytest, mostly the MiM extraction and its two ngspice runs | 14 to 20 | the pytest summary line |
| of which the input_l_halved and ring_opened faults | 19 to 25 | the check time in the signoff report |
| `bash .ci/run` on a clean clone, with apt and pip installs | 72 | `/usr/bin/time bash .ci/run` on the last commit of the step |

On two cores the sign-off part may take about three times as long, so the whole CI run should stay near four minutes.

## Corner rows of the locked specification

The locked specification now runs the 40 mismatch samples of inverter_gain at all four corners, so the gain bench runs 160 times in the spec check and 160 times more in the input_l_halved fault. The times below were measured on the same 8-core machine while three other sign-off runs shared it, so they are upper figures for this machine.

| What | Time (s) | Measured with |
|---|---|---|
| `signoff run signoff/nitlay.toml` | 85 | `time` on the whole run |
| of which the spec rows (160 gain runs) | 36 | the check time in its report |
| of which the input_l_halved and ring_opened faults | 48 | the check time in its report |
| `bash .ci/run` on a clean clone, with apt and pip installs, the virtual environment made by `make` | 153 | `/usr/bin/time bash .ci/run` with CI=true on the commit before this section |
| of which pytest | 16 | the pytest summary line |

The gain runs take about four times as long as before, as expected. On two cores the spec and fault checks may take about four times as long again, near six minutes together, which still leaves most of the 60 minutes to the benches of the later steps.

## Build step 3

The headstage adds its layout and three benches. The times are single ngspice runs of the decks that `signoff sim` wrote for the extracted netlists at tt, rerun with `/usr/bin/time ngspice -b` on the same 8-core machine while one other study ran on it.

| What | Time (s) |
|---|---|
| one reset of the extracted headstage (a 300 ns transient, deck set-up included) | 0.71 |
| a reset and 1 ms of ramp at 100 pA | 1.32 |
| the whole integrate deck (ten transients) | 7.9 |
| the leakage deck (2 ms at 60 fF) | 1.14 |
| `signoff run signoff/nitlay.toml` with the headstage benches | 95 |

The reset and ramp cost about 0.7 s of set-up and 0.6 s for each millisecond at 100 pA, so a period at 100 pA on 600 fF (3 ms) costs about 2.5 s on the headstage alone.

### The fvi bench of build step 6

One fvi run of one sample covers a period at ±100 pA, ±1 nA, ±100 nA and ±300 nA after a first reset, and the reversals from +30 nA to −30 nA and back, after the trim search. On the headstage alone this would be about 2 × 2.5 s for the ±100 pA periods, 2 × 0.9 s for ±1 nA, about 0.8 s for each of the four fast periods, about 4 s for the reversals (some ten resets) and about 2 s for the 64 operating points of the trim search, about 16 s in all. The front end adds two comparators of two stages, the sequencer, the ladder and its followers, and the sequencer's edges keep the time step short through every reset, so we take three to five times that, 50 s to 80 s a run.

| Item | Runs | Single-core time (min) |
|---|---|---|
| fvi rows, 40 samples at tt and the four corners of the twin rows | 44 | 37 to 59 |
| cf_small fault on the calibrated_gain row, 40 samples | 40 | 33 to 53 |
| everything measured so far (step 3) | | about 6 |

On two cores the full form thus takes 38 min to 59 min, which does not fit beside the rest within 60 minutes at the upper estimate. The short form that fits holds the cf_small fault on the corners twin calibrated_gain_corners (4 runs instead of 40), which the plan's fault table would have to allow, since the fault is meant to miss at every corner. This saves 30 min to 48 min. If the front end costs more than five times the headstage, the ±100 pA periods, which are half of each run, are the next place to look. The figures are projections from the headstage and must be measured again when the front end exists.

## Build step 4

The trim ladder brings the largest cost so far. Its bench solves 33 operating points of the extracted block, whose res_xhigh_po bodies make each solution slow, and three rows run it 124 times.

| What | Time (s) | Measured with |
|---|---|---|
| one trim run, extracted, default operating-point search | 26 | `/usr/bin/time ngspice -b` in a run folder of `signoff run` |
| the same run with gmin stepping first (`.option noopiter`), as the bench now runs | 41 | the same |
| the same 32 codes as one DC sweep of a code source | 34 | a trial deck, not kept |
| one kick run, extracted | 8 | `/usr/bin/time ngspice -b` in a run folder |
| `signoff run signoff/nitlay.toml`, all checks and faults, 8 cores | 1,943 | `time` on the whole run (172 min of CPU) |

The default search let the first Newton step carry a res_xhigh_po body out of range in 2 of 124 runs, which is an ngspice error that voids a run, so the bench starts each operating point with gmin stepping. The spec check of the whole run then took 1,038 s on 8 cores, most of it the 124 trim runs (about 85 min of one core), and the fault check 904 s, most of it the 44 trim runs of the two ladder_tap_short faults.

On two cores the trim runs alone would take about 60 minutes, so CI no longer fits on a machine of two cores. The trim bench has to become several times faster before the front end's benches of build step 6 are added. The places to look are a good starting point for each operating point (the nominal tap voltages as node sets), the simulation of the string from its own extracted netlist rather than inside the whole block, and fewer fault runs, since the threshold entry of ladder_tap_short repeats the 40 samples of the threshold row.

## Build step 5

The comparators add three benches. The times are single ngspice runs of the decks that `signoff sim` wrote for the extracted netlists, rerun with `/usr/bin/time ngspice -b run.sp` on the same 8-core machine, three at a time and with nothing else running.

| What | Runs in `signoff run` | Time of one run (s) |
|---|---|---|
| offset bench, a 122 µs ramp for both comparators | 168, and 160 more in the dummy_removed fault | 5.2 (with the 100 µs ramp of the first form) |
| droop bench, 3 ms with both plates idle | 4 | 6.1 |
| delay bench, two 3 µs periods, six resets at 0.8 MHz and a 3.4 ms period at 100 pA each way | 4 | 36 |

The first form of the offset bench ran the 3 ms droop in every sample, with 20 ns steps through the ramp, and it was read by two benches, one for each comparator, because a row with a statistic takes one value a sample. Its runs took 30 s to 35 s each under the load of a whole `signoff run`, and the spec check took 2,649 s, most of it these 344 runs and the 124 trim runs. One deck now prints the rising comparator's offset as offset_mv and the falling one's as offset_falling_mv, the droop has a bench of its own, and the ramp is resolved with 50 ns steps, which is 0.005 mV. The offset runs then cost about 15 min of one core and the dummy_removed fault about as much again. The trim bench remains the largest item, at about 150 min of one core with its faults, so CI still does not fit on a machine of two cores, as the step 4 section says.

The whole `bash .ci/run` on a clean clone at the last commit of this step took 3,870 s on this machine, over the 60 minutes. The spec check took 1,516 s and the fault check 2,237 s. Signoff runs the five faults side by side with one core each, so the 40 trim runs of the ladder_tap_short fault ran one after another for about 37 minutes and set the length of the fault check. With four faults each had two cores, which is why the fault check of step 4 took 904 s. The trim bench must become faster before anything else is added, as the step 4 section already asked.

## Offset bench with the trim ladder

The rows of the comparators as the front end drives them add the bench `offset_ladder`, which holds the extracted trim ladder, both comparators, the mirror and the three level shifters. One run of it took 23 s on one core of this machine, against about 5 s for the offset bench, most of it in the ladder's 4,100 equations and in reading its netlist. The rows run its 40 samples at tt and its nominal runs at every corner and both AVDD limits, 48 runs or about 18 minutes of one core, and the full form with the samples at every corner would take 168 runs, about 64 minutes of one core.

`bash .ci/run` on a clean clone of main before this change, run with `taskset -c 6,7` while other work loaded the remaining six cores, took 4,347 s. Its spec check took 2,799 s and its fault check 1,468 s, and the trim bench's runs were about three quarters of the simulation time, so CI on two cores was already past the 60 minutes before these rows. A DC sweep of the code in place of the trim bench's 32 operating points read the same compare voltages within 20 µV in 14 s at tt, but without gmin stepping its first point voided the ss_cold run with the res_xhigh_po range error, and with gmin stepping every point took as long as before, so the trim bench was left as it is.

## 60 fF range bench

The bench `range60` holds the extracted headstage, window comparator, trim ladder, two mirrors and the three level shifters, and runs five integrations a corner, the two at ±100 pA for 200 µs to 470 µs each. One run of the deck took about 130 s on one core, so the four corners add about 8.5 minutes of one core to the spec check.

## Offset bench on the headstage

The bench `offset_headstage` holds the same blocks as `range60` with RANGE high and runs two integrations a corner, each to one latch's edge at about 0.1 mV/µs. One run of the deck took about 50 s on one core, so the four corners add about 3.3 minutes of one core to the spec check. Its 40 samples at ff_hot took 26 minutes of one core outside CI, and the rows run with nominal devices only.

## CI on two cores with the front-end benches

`taskset -c 0,1 bash .ci/run` with CI=true and an empty HOME on a clean clone of f2417e6, which holds the range60 and offset_headstage benches, took 5,313 s while other runs loaded the remaining six cores. Its spec check took 3,994 s and its fault check 1,242 s, and pytest passed 564 tests in 42 s. CI on two cores is therefore about 29 minutes past the 60 minutes, against about 12 minutes before these two benches and the offset bench with the trim ladder were added. The two new benches add about 12 minutes of one core, and the trim bench remains the largest part.
