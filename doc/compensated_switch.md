# Compensated switch

## Design

Every switch of the front end is a `compensated_switch`. The main device is a g5v0d10v5 transistor with a dummy of half its width beside each terminal. A dummy has its source and drain shorted to that terminal, the same L, and its gate driven in antiphase, so that it takes up about half of the channel charge that the main device releases on each side when it opens. The main W is at least 0.84 µm, because the kit does not model g5v0d10v5 devices below 0.42 µm and the dummies would otherwise fall out of the model bins. The primitive spec refuses a narrower switch.

The generator takes the device, W and L from the primitive spec. Three variants are built as cells of their own, since the headstage uses them.

| Cell | Devices | Conducts while | Use in the headstage |
|---|---|---|---|
| `compensated_switch_p` | pfet 0.84/0.5 µm, two pfet dummies 0.42/0.5 µm | PHIB is low | S1 between G and Y, p+ only on G (review finding 4) |
| `compensated_switch_tg` | pfet and nfet 0.84/0.5 µm, each with two dummies 0.42/0.5 µm | PHI is high and PHIB low | S2b and S3 |
| `compensated_switch_pwell` | nfet 2/0.5 µm, two nfet dummies 1/0.5 µm, in a p-well on A inside a deep n-well on AVDD | PHI is high | S2a between IN (B) and VCMD (A), review finding 8 |

`compensated_switch_t` is the pfet T-switch of the comparators' auto-zero, from the changes to the plan. Its inner and outer pfets of 0.84/0.5 µm run from A, the gate node, to B through the inner net M, and an nfet of 0.84/0.5 µm pulls M to VSS while the switch is open. Instead of half-size dummies it has one dummy of bench-sized width (`T_SWITCH_DUMMY_WIDTH`, 0.62 µm) with both terminals on A. Its ports are A, AVDD, B, VSS, INNERB, DUMMY, OUTERB and SHUNT, and the comparator design note describes its phases.

## Ports

| Port | Description |
|---|---|
| A, B | switch terminals. In `compensated_switch_pwell` A is the VCMD side and also ties the p-well, and B is the IN side |
| PHI, PHIB | phase and its complement |
| AVDD | n-well of the pfets, and the deep n-well of `compensated_switch_pwell` |
| VSS | substrate of the nfets (`compensated_switch_tg` only) |

`compensated_switch_p` and `compensated_switch_tg` have their ports in the order of this table. `compensated_switch_pwell` has them in the order B, A, AVDD, PHI, PHIB, which is also the order of its metal3 trunks from the ring outwards, so that in the headstage the phase trunks stand farthest from IN. It has no VSS port, since none of its devices has a terminal on the substrate.

## Channel charge

The figures below are hand estimates from the kit's oxide thickness (11.75 nm for the pfet and 11.6 nm for the nfet, 2.9 fF/µm² and 3.0 fF/µm²) with thresholds of about 0.95 V for the pfet and 0.75 V for the nfet. They were not simulated.

| Device | Gate area (µm²) | Gate capacitance (fF) | Signal level (V) | Overdrive (V) | Channel charge (fC) |
|---|---|---|---|---|---|
| pfet main of `compensated_switch_p`, S1 on G | 0.42 | 1.23 | 2.29 (trip point at tt) | 1.34 | 1.65 |
| its dummies, each | 0.21 | 0.62 | 2.29 | 1.34 | 0.82 |
| nfet main of `compensated_switch_tg` | 0.42 | 1.25 | 1.6 (VREF) | 0.95 | 1.19 |
| pfet main of `compensated_switch_tg` | 0.42 | 1.23 | 1.6 | 0.65 | 0.80 |
| each dummy of `compensated_switch_tg` | 0.21 | 0.62 | 1.6 | as its main | half of its main |
| nfet main of `compensated_switch_pwell`, S2a | 1.0 | 2.98 | 1.6 (VCMD) | 0.86 | 2.55 |
| its dummies, each | 0.5 | 1.49 | 1.6 | 0.86 | 1.28 |

Each dummy can absorb half of its main device's charge, which is the share that a symmetric split sends to its side. The rows of S2a take the threshold of 0.84 V from the tt run of its sizing deck (section "S2a in an isolated p-well" below), since its body sits at its source and has no body effect.

## Layout

The three devices of each polarity stand in one row, dummy, main and dummy, inside a guard ring of their own, an n-tap ring on AVDD for the pfets and a p-tap ring on VSS for the nfets. `signoff run` finds both cells clean in DRC and LVS, and extraction gives 18.9 fF of wiring for `compensated_switch_p` and 28.7 fF for `compensated_switch_tg`. The layout check finds the rings closed and the dummies at half the main width.

## S2a in an isolated p-well

### Design

S2a clamps the input node IN to VCMD during reset. Its nfet stands in a p-well of its own, tied to A (VCMD), inside a deep n-well on AVDD. The n+ junction on IN (B) then sits within millivolts of its p-well, so it adds almost no leakage to IN, and the device has no body effect. The plan's leakage budget of 0.1 pA on IN at 85 °C rests on this. The dummies stand in the same p-well with their bodies on A, and their gates are driven by PHIB.

### Sizing

The plan asks for a time constant of 30 ns or less with 6.6 pF on IN at ss, −40 °C, AVDD = DVDD = 3.135 V (gate at 3.135 V) and VCMD 1.8 V. The on-resistance is measured with 1 mV from drain to source, the body on VCMD and both half-size dummies off. The sizing decks are `doc/sizing/s2a_ss_cold.spice` and `doc/sizing/s2a_tt.spice`, run from the project root.

    ngspice -b doc/sizing/s2a_ss_cold.spice
    ngspice -b doc/sizing/s2a_tt.spice

Each deck sweeps W at L = 0.5 µm and prints the figures below.

| W (µm) | R_on at ss, −40 °C (kΩ) | τ with 6.6 pF (ns) | R_on at tt, 27 °C (kΩ) | τ with 6.6 pF (ns) |
|---|---|---|---|---|
| 1.6 | 5.11 | 33.8 | 2.66 | 17.6 |
| 1.8 | 4.43 | 29.3 | 2.35 | 15.5 |
| **2.0** | **3.91** | **25.8** | **2.10** | **13.9** |
| 2.2 | 3.50 | 23.1 | 1.90 | 12.6 |
| 2.4 | 3.17 | 20.9 | 1.74 | 11.5 |

The tt column is at 3.3 V with VCMD 1.6 V. We chose W = 2 µm. At 1.8 µm the time constant would be within 0.7 ns of the limit, while 2 µm leaves 4.2 ns, or 640 Ω of series resistance for the wiring and contacts. The channel charge on IN grows with W, so the switch is not made wider than that. The dummies are 1/0.5 µm.

As a hand check we take R_on = 1/(µ·Cox·(W/L)·Vov) with the effective W and L and the threshold that the decks print. At ss and −40 °C the model gives u0 = 0.0311 m²/Vs at its tnom of 30 °C, which with ute = −1.30 becomes 0.0438 m²/Vs. With toxe = 12.09 nm (Cox = 2.86 fF/µm²), Weff/Leff = 1.912/0.371 µm and Vov = 1.335 − 1.001 = 0.334 V, the estimate is 4.64 kΩ, 19 % above the simulated 3.91 kΩ. At tt the same steps give 0.0390 m²/Vs, 2.98 fF/µm², 1.957/0.347 µm and Vov = 0.858 V, which is 1.78 kΩ, 15 % below the simulated 2.10 kΩ. The estimate leaves out the field dependence of the mobility and the source and drain resistance of the model, and it agrees with the simulation to within 20 % either way. The model's own 1/gds agrees with the simulated R_on within 0.3 % at both corners.

### Layout

The three devices stand in one row, dummy, main and dummy, inside a p-tap ring whose tap runs to the A trunk. The ring sits 0.6 µm inside the hole of an n-well ring, and the deep n-well reaches 1.1 µm under that ring from the hole (the kit asks for 1.03 µm). The n-well ring extends 0.6 µm beyond the deep n-well, and an n-tap ring on AVDD runs along the deep n-well's edge, half over it. All ports are labelled on their metal3 trunks to the right of the rings.

### Results

`signoff run signoff/nitlay.toml -v --only drc,lvs,pex` finds `compensated_switch_pwell` clean in DRC in Magic's full rules and the kit's KLayout deck. LVS matches 3 devices and 5 ports. The extracted netlist gives all three nfets their body on A. Extraction reports 43.5 fF of wiring capacitance over an area of 246 µm². Of the wiring, 13.4 fF lies between A and AVDD, which is mostly the p-well over the deep n-well, and 23.2 fF between AVDD and the substrate. B carries 2.6 fF in all. `make check-layout` finds the p-tap ring closed around the main device and its two dummies at half its width, inside a deep n-well that a closed n-tap ring encloses.
