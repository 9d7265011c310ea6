# Compensated switch

## Design

Every switch of the front end is a `compensated_switch`. The main device is a g5v0d10v5 transistor with a dummy of half its width beside each terminal. A dummy has its source and drain shorted to that terminal, the same L, and its gate driven in antiphase, so that it takes up about half of the channel charge that the main device releases on each side when it opens. The main W is at least 0.84 µm, because the kit does not model g5v0d10v5 devices below 0.42 µm and the dummies would otherwise fall out of the model bins. The primitive spec refuses a narrower switch.

The generator takes the device, W and L from the primitive spec. Two variants are built as cells of their own, since the headstage uses them.

| Cell | Devices | Conducts while | Use in the headstage |
|---|---|---|---|
| `compensated_switch_p` | pfet 0.84/0.5 µm, two pfet dummies 0.42/0.5 µm | PHIB is low | S1 between G and Y, p+ only on G (review finding 4) |
| `compensated_switch_tg` | pfet and nfet 0.84/0.5 µm, each with two dummies 0.42/0.5 µm | PHI is high and PHIB low | S2b and S3 |

The nfet of S2a sits in a p-well tied to VCMD and comes with the headstage. The pfet T-switch of the comparators, from the changes to the plan, comes with the comparator.

## Ports

| Port | Description |
|---|---|
| A, B | switch terminals |
| PHI, PHIB | phase and its complement |
| AVDD | n-well of the pfets |
| VSS | substrate of the nfets (`compensated_switch_tg` only) |

## Channel charge

The figures below are hand estimates from the kit's oxide thickness (11.75 nm for the pfet and 11.6 nm for the nfet, 2.9 fF/µm² and 3.0 fF/µm²) with thresholds of about 0.95 V for the pfet and 0.75 V for the nfet. They were not simulated.

| Device | Gate area (µm²) | Gate capacitance (fF) | Signal level (V) | Overdrive (V) | Channel charge (fC) |
|---|---|---|---|---|---|
| pfet main of `compensated_switch_p`, S1 on G | 0.42 | 1.23 | 2.29 (trip point at tt) | 1.34 | 1.65 |
| its dummies, each | 0.21 | 0.62 | 2.29 | 1.34 | 0.82 |
| nfet main of `compensated_switch_tg` | 0.42 | 1.25 | 1.6 (VREF) | 0.95 | 1.19 |
| pfet main of `compensated_switch_tg` | 0.42 | 1.23 | 1.6 | 0.65 | 0.80 |
| each dummy of `compensated_switch_tg` | 0.21 | 0.62 | 1.6 | as its main | half of its main |

Each dummy can absorb half of its main device's charge, which is the share that a symmetric split sends to its side.

## Layout

The three devices of each polarity stand in one row, dummy, main and dummy, inside a guard ring of their own, an n-tap ring on AVDD for the pfets and a p-tap ring on VSS for the nfets. `signoff run` finds both cells clean in DRC and LVS, and extraction gives 18.9 fF of wiring for `compensated_switch_p` and 28.7 fF for `compensated_switch_tg`. The layout check finds the rings closed and the dummies at half the main width.
