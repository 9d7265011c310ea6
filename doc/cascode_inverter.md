# Integrator inverter and bias mirror

## Design

The integrator's amplifier is a single cascoded inverter. A pfet_g5v0d10v5 input device drives the output Y through a pfet cascode, and the load is a current source of ten nfet_g5v0d10v5 units, each with an nfet_03v3_nvt on top of it. The native device shares its gate with the unit below it and serves as that unit's cascode, so the nfet side needs no cascode bias of its own. The paper used intrinsic devices in the same way ("An Integrated Patch-Clamp Amplifier in Silicon-on-Sapphire CMOS", section III-A).

We did not use the native device as the current-setting device. Its threshold moves by about 0.4 V between ss at −40 °C and ff at 85 °C, and at ff and 85 °C a 0.42/0.9 device already carries 0.85 µA at Vgs = 0. A diode-connected native device fed with 250 nA would then need a negative gate. The nfet_g5v0d10v5 below it keeps every gate between 0.8 V and 1.0 V at all corners, and the native device raises its drain by about 0.7 V, which keeps the lower device saturated.

The mirror takes IBIAS into one unit of the same kind, diode-connected at the top drain, so VBN is the IBIAS pin itself. A second unit sinks 250 nA from a pfet pair that makes the cascode bias VCP. The upper pfet of that pair is long and narrow, so it leaves about 0.3 V across the input device when the lower one matches the inverter's cascode at a tenth of its current.

| Device | Model | W/L (µm) | Fingers | Role |
|---|---|---|---|---|
| input | pfet_g5v0d10v5 | 10/1 | 4 | input, gate on G |
| cascode | pfet_g5v0d10v5 | 10/1 | 2 | pfet cascode, gate on VCP |
| source_cascode | nfet_03v3_nvt | 1/0.9 | 10 | native cascode, gate on VBN |
| source | nfet_g5v0d10v5 | 1/4 | 10 | current source, gate on VBN |
| reference, cascode_bias | nfet_g5v0d10v5 | 1/4 | 1 each | mirror units |
| reference_cascode, cascode_bias_cascode | nfet_03v3_nvt | 1/0.9 | 1 each | their native cascodes |
| cascode_bias_top | pfet_g5v0d10v5 | 0.5/8 | 1 | sets the drop across the input device |
| cascode_bias_diode | pfet_g5v0d10v5 | 2/1 | 1 | makes VCP at a tenth of the cascode's current |

The sizes come from the following reasons.

- The inverter runs at 2.5 µA (ten units against the mirror's one), as the tracking-lag budget asks (review finding 3).
- The input is 40/1 µm. At 2.5 µA this gives gm/I of about 19 V⁻¹ at tt and 16 V⁻¹ at ff and 85 °C, against 13 V⁻¹ for the 20/2 µm we tried first, with about 50 fF of gate capacitance in series with Cs. The trip point sits at AVDD − 1.0 V (1.95 V at ss_cold, 2.29 V at tt, 2.61 V at ff_hot_high), as review finding 4 asks for a pfet S1.
- Lengths of 4 µm in the nfet_g5v0d10v5 units give them an output resistance of about 150 MΩ each. The native cascode cannot be longer than 0.908 µm, because the kit has no model bin above it, but its gain of about 40 multiplies the long device below.
- The pfet cascode at 20/1 µm keeps its overdrive small, so Y can reach 2.1 V at 3.135 V with both pfets saturated.

## Ports

| Cell | Port | Description |
|---|---|---|
| cascode_inverter | AVDD, VSS | analog supply and ground |
| | G | input |
| | Y | output |
| | VBN | current-source gate, from the mirror's IBIAS pin |
| | VCP | pfet cascode gate, from the mirror |
| mirror | AVDD, VSS | analog supply and ground |
| | IBIAS | 250 nA in, and the VBN bias out |
| | VCP | pfet cascode bias |

## Layout

Every finger is an nf = 1 device drawn by the kit's generator. The fingers of a structure stand in rows with one dummy at each row end, whose gate, source and drain sit on the rail of the ring. The pfets share one n-well inside an n-tap ring on AVDD, and the nfets sit inside a p-tap ring on VSS. Sources and drains drop on metal1 to metal2 tracks below each row, gates rise to tracks above it, and nets that leave a row run on metal3 trunks to the right of the rings, where the ports are labelled.

## Gain bench

The bench `xschem/tb/gain.sch` biases the inverter from the mirror with 250 nA into IBIAS. A behavioural source and a 1 GH inductor close a DC loop around the inverter, which holds Y at the trip point (G follows Y) or, with a loop gain of 10⁵, at one window edge. The source is clamped to the rails, because without the clamp ngspice can settle on a false solution with G hundreds of volts high. A 1 F capacitor lets the AC probe drive G alone at 10 mHz, so v(Y)/v(G) is the open-loop gain at that operating point. The bench prints the DC output at each window edge, and `nitlay/post.py` refuses a run whose output is more than 5 mV from its edge before it gives window_gain_db, the lesser of the two edge gains.

## Results

The inverter_gain row runs its 40 mismatch samples at each of the four corners, so `signoff run signoff/nitlay.toml` judges it on 160 extracted runs. The table gives the least and greatest gain at the trip point over the 40 samples of each corner, from the run of that command on the commit that added this paragraph (its `spec/values.csv`).

| Corner | Gain at the trip point over 40 samples (dB) |
|---|---|
| tt | 78.25 to 78.87 |
| ss_cold | 80.15 to 81.08 |
| ff_hot | 75.13 to 75.48 |
| ff_hot_high | 75.39 to 75.73 |

The worst gain is 75.13 dB at ff_hot sample 31, which leaves 15.1 dB against the 60 dB row.

The figures below come from `signoff sim signoff/nitlay.toml gain` on the extracted netlists with nominal matching (`--samples 0`), run on the commit that first added this note. `signoff run` does not judge these nominal runs, since the row is judged on its samples alone. They give the trip point, the gains at the window edges and the supply current at each corner.

| Corner | Trip point (V) | Gain at the trip point (dB) | Gain at Y = 1.1 V (dB) | Gain at Y = 2.1 V (dB) | AVDD current (µA) |
|---|---|---|---|---|---|
| tt | 2.285 | 78.6 | 77.4 | 79.2 | 3.00 |
| ss_cold | 1.949 | 80.6 | 78.6 | 80.2 | 3.00 |
| ff_hot | 2.279 | 75.3 | 76.0 | 76.5 | 3.01 |
| ff_hot_high | 2.609 | 75.5 | 76.3 | 78.2 | 3.01 |

The worst window gain of 76.0 dB at ff_hot leaves 16.0 dB against the stretch row, which `signoff run` judges on these nominal runs. The AVDD current includes IBIAS and the VCP branch. Over the tt samples it spreads from 2.70 µA to 3.38 µA, since the inverter's ten current-source units mirror a single reference unit of 1/4 µm.

### Hand check

At tt, from the operating point of the schematic netlist with G tied to Y, the input fingers give gm = 46.5 µS and ro = 1.53 MΩ, and the cascode gives gm + gmbs = 57.0 µS and ro = 2.88 MΩ, so the pfet side is 255 MΩ. Each current-source unit is 147 MΩ under a native cascode with gm + gmbs = 6.75 µS and ro = 6.44 MΩ, which gives 6.55 GΩ a unit and 655 MΩ for ten. The output resistance is then 184 MΩ and the gain gm·Rout = 8540, or 78.6 dB, in agreement with the bench's 78.6 dB at tt.

## The input_l_halved fault

The fault halves the input L to 0.5 µm in the spec and the schematic. `signoff run` applies the patch to a copy, rebuilds it and runs the gain bench on its extracted netlists over the same 160 samples. The least gain is then 65.50 dB at ff_hot sample 30, and the samples span 70.14 dB to 70.29 dB at tt, 73.24 dB to 73.63 dB at ss_cold, 65.50 dB to 66.09 dB at ff_hot and 65.54 dB to 66.14 dB at ff_hot_high (the fault's run folder under `build/signoff/nitlay/faults/`). All of them meet the 60 dB row. Halving L raises gm about as much as it lowers the input's output resistance, and the cascodes keep the rest, which is what review finding 10 expected. The design is not weakened to catch the fault, so the fault stays in the configuration and its miss is listed in `signoff/pending`.
