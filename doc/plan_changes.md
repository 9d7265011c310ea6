# Changes to the plan

The plan of the front end is the architecture document shared with the project. This note records where the built design departs from it and the changes that the second review of the plan brought in. Each change names the sections of the architecture it replaces. Everything not named here stands as written there.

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
| Cells, `compensated_switch` | A fourth type, the pfet T-switch. Two 0.84/0.5 µm pfets in series, with a 0.84/0.5 µm nfet_g5v0d10v5 that pulls their midpoint to VSS while they are open, and the half-size dummies kept on the outer terminals. A single-device run gave 18 fA into the gate node at ff and 85 °C |
| Window comparator | Every auto-zero switch of both gain stages is a pfet T-switch. Only the gate-side pfet's channel reaches the gate node, so the charge budget is unchanged |
| Reset sequencer | The logic stays on DVDD. The phases of the comparator switches pass through g5v0d10v5 level shifters to swing between VSS and AVDD, so that no switch gate sits below AVDD when off |
| Operating conditions | AVDD and DVDD each lie anywhere in 3.135 V to 3.465 V, independently |
| Budgets, leakage | The comparator droop budget stays 0.5 mV over 3 ms, which the T-switch meets with 18 fA. The n+ to p+ junction ratio at 85 °C is about 17 in the kit, not more than 30 |
| Specification of the project | A row comparator_droop holds the droop at ff_hot and ff_hot_high with DVDD at 3.135 V and 3.465 V, within 0.5 mV |
| Crossings | AVDD high with DVDD low, and the reverse, are added to the fvi crossings |

The headstage's S1 is a pfet on G whose terminals stay at least 0.45 V below its off level, and an extrapolation of the same runs gives less than 1 fA. The leakage bench measures it at ff and 85 °C.

## Threshold trim

The compare voltages are ratiometric to AVDD, while VREF is external and fixed. At AVDD 3.135 V the upper tap must sit 110.5 mV above its tt centre, not 105 mV, which leaves 10.4 mV of the ±116 mV span for tap mismatch and follower offset, against an estimated 9.5 mV at 3σ. The specification's mismatch samples run at 3.3 V only, where the trim has its widest range, so no sign-off run sees the parts that cannot be trimmed at low supply.

| Section | Change |
|---|---|
| Threshold ladder and trim | Both trees have 6 bits at a 5 mV LSB. Each fine section has 64 taps, and the 64 codes span ±157.5 mV, which leaves at least 47 mV for tap mismatch and follower offset at either supply limit. The nearest code is within 2.5 mV of ΔV |
| Front-end pins | TRIMP[5:0] and TRIMN[5:0] |
| Cells, `trim_ladder` | two 6-bit tree multiplexers |
| Budgets, calibrated gain | Trim quantisation falls from 0.75 % to 0.5 % |
| Benches, trim | 128 operating points |
| Specification of the project | A row threshold_supply_limits holds the trim error over 40 mismatch samples at AVDD 3.135 V and 3.465 V, within 5 mV |

## Reversal case of the fvi bench

A reversal in mid-period hides a compare voltage that a follower has left off after its kick. The interval that contains the reversal is not counted, and the comparator that fires next is not kicked at the following reset. With 20 mV left off, the first full period reads within 0.08 % after a mid-period reversal and 4.17 % high after a reversal during a reset, by hand from the plan's figures.

| Section | Change |
|---|---|
| Benches, fvi | The input current changes while the channel is in reset, from +30 nA to −30 nA and, after at least two full periods, back to +30 nA. Each first full period is timed from the start of the reset in which the current changed to the next pulse and is held against the calibrated period of its polarity. fvi.reversal_error_pct reports the worse of the two |
