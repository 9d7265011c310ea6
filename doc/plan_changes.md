# Changes to the plan

The plan of the front end is the architecture document shared with the project. This note records where the built design departs from it, the changes that the second review of the plan brought in, and the corrections that a fresh review of those changes asked for. Each change names the sections of the architecture it replaces. Everything not named here stands as written there.

## Integrator inverter and bias mirror

The architecture asks for an nfet_03v3_nvt current source fed from the mirror, with cascodes. The native device's threshold moves by about 0.4 V over the corners, and at ff and 85 °C a 0.42/0.9 µm device carries 0.85 µA at Vgs = 0, so a diode-connected native device fed with 250 nA would need a negative gate. The current is therefore set by nfet_g5v0d10v5 units of 1/4 µm, and each carries an nfet_03v3_nvt of 1/0.9 µm on the same gate as its cascode. The native device raises the drain of the unit below it by about 0.7 V, which keeps that unit saturated without a separate cascode bias.

| Section | Change |
|---|---|
| Cells, `cascode_inverter` | pfet_g5v0d10v5 input (4 × 10/1 µm) and cascode (2 × 10/1 µm), ten current-source units of nfet_g5v0d10v5 1/4 µm under nfet_03v3_nvt 1/0.9 µm on one gate VBN |
| Cells, `mirror` | IBIAS drives one such unit diode-connected at its top drain, so VBN is the IBIAS pin. A second unit sinks 250 nA from a pfet pair (0.5/8 µm over 2/1 µm) that makes the cascode bias VCP |
| Bias | The inverter current is ten units against the mirror's one, 2.5 µA from 250 nA |

The gain is 75.3 dB or more at every corner on the extracted layout, and the details are in the design note on the inverter.

## Comparator auto-zero switches

Single pfet auto-zero switches leak far beyond the budget of 0.5 mV over 3 ms on the comparator's 200 fF node, which is 33 fA. A 0.84/0.5 µm pfet_g5v0d10v5 with source at 3.465 V and drain at 2.3 V draws 1.55 pA at ff and 85 °C with its gate at its source, and 630 pA with its gate 0.33 V lower, at DVDD 3.135 V. A single-device run on the kit models gave these figures. They read 4.7 % and about 1900 % high at 100 pA. Equal supplies do not help, since the 1.55 pA remains. At tt and 27 °C with equal supplies the leak is 6 fA.

| Section | Change |
|---|---|
| Cells, `compensated_switch` | A fourth type, the pfet T-switch. Two 0.84/0.5 µm pfets in series, with a 0.84/0.5 µm nfet_g5v0d10v5 that pulls their midpoint to VSS while they are open. A single-device run gave 18 fA into the gate node at ff and 85 °C |
| Window comparator | Every auto-zero switch of both gain stages is a pfet T-switch. It opens in three steps. The gate-side pfet opens first, the outer pfet about 5 ns later and the shunt nfet closes after that, and closing runs the other way. Opened together, the floating midpoint rises towards AVDD and puts 4 mV to 5.5 mV of offset on the gate node, which no dummy on the outer terminals can cancel |
| Window comparator, dummies | The gate-side dummy is sized on the offset bench rather than fixed at half the width. In a stand-in first stage a 0.52 µm dummy brought the gate-node step within ±0.4 mV at tt, ss_cold, ff_hot and ff_hot_high, which is no worse than the single pfet switch |
| Reset sequencer | The logic stays on DVDD. The three phases of the auto-zero pfets and the phase of their dummies pass through g5v0d10v5 level shifters to swing between VSS and AVDD, so that no switch gate sits below AVDD when off. The shunt nfets and the plate switches stay on DVDD phases |
| Operating conditions | AVDD and DVDD each lie anywhere in 3.135 V to 3.465 V, independently |
| Budgets, leakage | The comparator droop budget stays 0.5 mV over 3 ms, which the T-switch meets with 13 fA to 34 fA at ff and 85 °C. The n+ to p+ junction ratio at 85 °C is about 17 in the kit, not more than 30 |
| Budgets, supply current | A new line for the level shifters, 0.5 µA to 0.9 µA at 0.8 MHz, depending on how many lines are shifted. It takes the worst corner from 8.8 µA to about 9.7 µA at most |
| Layout check | A switch whose dummy is sized on the bench gives its dummy width in the primitive spec, and the check reads it from there instead of demanding half the width |
| Specification of the project | A binding row comparator_droop in `signoff/nitlay.toml` holds the droop at ff_hot and ff_hot_high with DVDD at 3.135 V and 3.465 V, within 0.5 mV. It stands in `signoff/pending` until the comparator exists |
| Window comparator, sizing | The first stage trips below about 2.8 V at ff_hot_high, above which the T-switch's leak into the gate node turns over. The dummy's phase edge leads the gate-side pfet's edge, and the three opening steps do not delay φ2, so that φ1 to φ2 stays a few nanoseconds |
| Crossings | AVDD high with DVDD low, and the reverse, are added to the fvi crossings |

The T-switch is adopted only once the offset bench of the real comparator shows its mean offset well inside the 2 mV row at all four corners and both AVDD limits. The headstage's S1 is a pfet on G whose terminals stay at least 0.45 V below its off level (0.53 V at ff_hot_high with DVDD at 3.135 V), and an extrapolation of the same runs gives less than 1 fA. The leakage bench measures it at ff and 85 °C.

## Threshold trim

The compare voltages are ratiometric to AVDD, while VREF is external and fixed. In units of the ladder at 3.3 V, the upper tap must reach 2.1 × 3.3/3.135 = 2.2105 V at AVDD 3.135 V and 2.0 V at 3.465 V, so a section centred on 2.1 V must move 110.5 mV up but only 100 mV down. With ±116.25 mV of span that leaves 5.75 mV of ladder range at the low supply, or 10.4 mV of tap and follower error before the best code misses the 5 mV row, against an estimated 9.5 mV at 3σ. The specification's mismatch samples run at 3.3 V only, where the trim has its widest range, so no sign-off run sees the parts that cannot be trimmed at low supply.

The specification's threshold row speaks of a 5-bit trim, so the trim keeps 5 bits at 7.5 mV. The fine sections are centred on the middle of what the supply range asks for instead of on the nominal tap.

| Section | Change |
|---|---|
| Threshold ladder and trim | The upper fine section is centred on 2.1053 V and the lower one on 1.1028 V at 3.3 V, the middles of the taps needed at 3.135 V and 3.465 V. Each tree then needs ±105.3 mV or ±55.1 mV of its ±116.25 mV span, which leaves at least 15.4 mV of tap and follower error at either supply limit within the 5 mV row |
| Specification of the project | A binding row threshold_supply_limits in `signoff/nitlay.toml` holds the trim error over 40 mismatch samples at AVDD 3.135 V and 3.465 V, within 5 mV. It stands in `signoff/pending` until the trim_ladder exists |

A trim of 6 bits at 5 mV would leave at least 47 mV at either limit and lower the trim quantisation to 0.5 %, but it would depart from the 5-bit trim that the locked row describes. It is noted here for the owners of the specification and not taken.

## Reversal case of the fvi bench

A reversal in mid-period hides a compare voltage that a follower has left off after its kick. The interval that contains the reversal is not counted, and the comparator that fires next is not kicked at the following reset. With 20 mV left off, the first full period reads within 0.08 % after a mid-period reversal and 4.17 % high after a reversal during a reset, by hand from the plan's figures.

| Section | Change |
|---|---|
| Benches, fvi | The input current changes at the start of a reset, at least five S2a and auto-zero time constants before φ1 falls, from +30 nA to −30 nA and, after at least two full periods, back to +30 nA. A second pair of reversals comes just before φ1 falls, where the charge of the old current stays on Cs and an ideal-element run gave 0.29 % against 0.03 % for an early reversal. Each first full period is timed from the UP or DN pulse of the reset in which the current changed to the next pulse, which are the same edges that the calibrated period is measured between, and is held against the calibrated period of its polarity. fvi.reversal_error_pct reports the worst of the four |

## Bias of the blocks and the headstage's clamp phase

The plan has one mirror set every inverter and follower current. On the built blocks the headstage and the window comparator disturb each other through it. When S3 closes, the headstage's Y steps about 1 V and moves VBN and VCP through the inverter's current source and cascode, and on 60 fF OUT follows the moved trip point about a hundredfold. A comparator's first stage near its trip point draws a current from the same lines that follows OUT, which closes a loop through the headstage in which OUT swings about its ramp by up to 30 mV on 600 fF. In the front end OUT is also the comparators' SIG, and φ2 released OUT and the comparators' plates on one edge. OUT then floated until S3 closed, and the charge of the plate switches' edge kicked it while the first stage's gate-side auto-zero pfet was still partly on, which moved the falling comparator's offset by about 0.7 mV at ff_hot. The headstage and comparator design notes give the figures, and the review of this change is in the design review.

| Section | Change |
|---|---|
| Bias | IBIAS enters the headstage's `mirror` cell, which serves the headstage alone. An nfet unit on the headstage's VBN copies 250 nA into a pfet diode, and a pfet mirror of it sources 250 nA into a second `mirror` cell, which serves the window comparator and the trim ladder's followers. The drain of the copying unit sits on the pfet diode, so nothing that moves reaches the headstage's VBN and VCP. The second mirror has the same units as the stages and followers that it biases |
| Reset sequencer | The headstage's φ2, which opens S2a and S2b, is a phase of its own. It falls 4 ns after the comparators' φ2 and 3 ns before φ3, when the first stages' AZ1B has risen to about half of AVDD, so that OUT is held at VREF while the plates are released |
| Budgets, supply current | The copy branch and the second mirror add 0.75 µA, about 0.9 µA at the worst corner, and the copy's error of about 4 % adds about 0.1 µA to the stages and followers. The worst corner of the budget then comes to about 9.8 µA, and to about 10.0 µA with the level shifters at the 0.9 µA of the comparator switches' change, which leaves no margin against the 10 µA row |
| Benches | The benches that drive the comparators from the headstage bias each block group from a `mirror` of its own, each fed by an ideal 250 nA source, and give the headstage its own φ2 |
