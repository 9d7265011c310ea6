# Threshold ladder and trim

## Design

The two compare voltages of the window comparators come from one res_xhigh_po string from AVDD to VSS. Each is selected from a fine section of 32 taps by a 5-bit binary tree of compensated switches and driven to the comparators by a class-AB follower, as the plan's section on the threshold ladder and trim describes. The compare voltages are ratiometric to AVDD while VREF is external, so the trim also takes up the supply tolerance. The fine sections are centred on 2.1053 V and 1.1028 V at 3.3 V, the middles of the taps that AVDD from 3.135 V to 3.465 V asks for (changes to the plan, threshold trim).

## The string

Every strip is `res_xhigh_po_2p85` (W = 2.85 µm), drawn straight by the kit's generator. The resistances are those that ngspice gives at tt and 27 °C with no bias to the substrate (`nitlay/ladder.py`, `strip_ohms`). Each section has one dummy strip of its own length at each end, with both ends tied to the ring.

| Section (VSS upwards) | Strip L (µm) | Strips | R per strip (kΩ) | R of section (kΩ) | Body area (µm²) | σ(ΔR/R) of the section |
|---|---|---|---|---|---|---|
| coarse_low | 65.90 | 21 | 47.22 | 991.6 | 3,944 | 0.074 % |
| fine_low, LO0 to LO31 | 10.47 | 31 | 7.542 | 233.8 | 925 | 0.153 % |
| coarse_middle | 67.55 | 16 | 48.40 | 774.4 | 3,080 | 0.084 % |
| fine_high, UP0 to UP31 | 10.47 | 31 | 7.542 | 233.8 | 925 | 0.153 % |
| coarse_high | 65.86 | 23 | 47.19 | 1,085.4 | 4,317 | 0.071 % |

The string is 3,319 kΩ and draws 0.995 µA at 3.3 V and tt. The strips are 2.85 µm wide because at 1.41 µm the middle coarse section could hold only about 735 µm² of body at 1 µA, against the plan's 1,000 µm².

The kit's mismatch of 4.64 % / √(W·L) per strip gives each tap a spread of 0.61 mV to 0.65 mV σ by hand (`tap_sigma`), and one 7.5 mV step a spread of 0.064 mV. Forty fixed-seed samples of the schematic at tt, from a study script that was not kept in the repository, gave 0.47 mV to 0.65 mV per tap and 0.050 mV for the first step of the lower section.

The ngspice column below comes from the same study script with the kit's `ll` and `hh` sections, and the model column from `string_current`.

| Condition at 3.3 V | String current, ngspice | String current, kit model with the body tc |
|---|---|---|
| tt, 27 °C | 0.995 µA | 1.000 µA |
| res low, 85 °C | 1.171 µA | 1.345 µA (1.412 µA at 3.465 V) |
| res high, −40 °C | 0.866 µA | 0.733 µA |

This ngspice does not apply the temperature coefficient of the res_xhigh_po body, which the kit writes as a voltage-dependent resistor. A single 1,000 µm strip reads 715,867 Ω at 25 °C and 715,860 Ω at 85 °C, and only the heads' coefficient acts. The tap voltages are ratios and do not change, but the supply budget takes the model's 1.41 µA at 85 °C, res low and 3.465 V, which no sign-off run shows (design review finding L1).

### Taps

The tap table comes from `nitlay/ladder.py` (`tap_voltages`), nominal at tt and 27 °C. `tests/test_ladder.py` holds it within 1 mV of an ngspice run of the ladder's schematic netlist, and the largest difference is 7 µV. The mean of the lower taps is 1,102.81 mV and of the upper taps 2,105.27 mV at 3.3 V.

| AVDD | LO0 | LO15 | LO31 | UP0 | UP15 | UP31 |
|---|---|---|---|---|---|---|
| 3.135 V | 937.18 mV | 1,044.07 mV | 1,158.08 mV | 1,889.57 mV | 1,996.41 mV | 2,110.37 mV |
| 3.3 V | 986.53 mV | 1,099.06 mV | 1,219.07 mV | 1,989.06 mV | 2,101.52 mV | 2,221.47 mV |
| 3.465 V | 1,035.89 mV | 1,154.04 mV | 1,280.06 mV | 2,088.55 mV | 2,206.63 mV | 2,332.58 mV |

At 3.135 V the top upper tap is 10.4 mV above 2.1 V, and at 3.465 V the bottom one is 11.5 mV below it, which together with the 5 mV row is the 15.4 mV of room that the changes to the plan give.

### Layout

The strips stand upright at the kit's spacing of 0.48 µm, with the sections of a row 2.48 µm apart. The bottom row holds the two fine sections, whose taps run on metal2 down the gaps between strips, across the ring, to labelled pins on the bottom edge in the order LO0 to LO31, then UP0 to UP31. The top row holds the three coarse sections, and the four joins between sections run on metal3 tracks in a channel between the rows. One closed p-tap ring on VSS surrounds the string. The cell is 22,234 µm², about 226 µm by 98 µm.

`signoff run` finds `res_ladder` clean in DRC, LVS matches 132 devices and 66 ports, and extraction gives 291 fF of wiring. An ngspice run of the extracted netlist puts LO0 at 986.542 mV and UP31 at 2,221.464 mV, within 2 µV of the schematic. `make check-layout` finds, for each section, a row of equal strips of the right count with a tied dummy strip at each end, and one closed ring around all strips.

## Trees and bit inverters

Each compare voltage is picked by a 5-bit binary tree of compensated switches. Code k selects tap k, with bit 0 the least significant, and the odd switch of each pair passes when its bit is 1. The upper tree passes taps near 2.1 V and is built of `compensated_switch_p`, whose pfet with its gate at 0 V conducts well there. The lower tree passes taps near 1.1 V and is built of `compensated_switch_n`, an nfet_g5v0d10v5 of 0.84/0.5 µm with half-size dummies in a p-tap ring on VSS. The complements of the ten static trim bits come from ten `trim_inverter` cells on DVDD, whose pfet sits in an n-well on DVDD. The switches carry no current at DC, so their resistance adds no error.

## Followers

The followers drive the compare voltages VTHP and VTHN to the comparators. An OTA follower was tried first during sizing and either rang without the plate or left 1 mV to 3 mV after 250 ns at 0.51 µA, so both followers drive OUT with no loop around it. A native source follower (nfet_03v3_nvt, drain on AVDD) is the output, and a slow amplifier sets its gate G so that a smaller replica of it stands at the input voltage. A MOS hold capacitor of about 0.6 pF sits on G. The plate's kick therefore never reaches the loop, and the charge it couples into G returns as OUT recovers.

| Cell | Kick direction | Output stage |
|---|---|---|
| `follower_upper` | sources the 200 fC when its plate swings up from about 1.1 V | native follower of six 7/0.9 µm fingers over a replica of two, sink from VBN, nfet sense pair 5/8 µm |
| `follower_lower` | sinks the 200 fC when its plate swings down from about 2.1 V | native follower of eight fingers over a replica of two, with pfet boost transistors of 8/0.6 µm at OUT in an n-well on OUT, whose gate comes from a diode on a second replica, and a pfet sense pair 5/10 µm with its tail on VCP |

Every ratio is a count of equal fingers, because a pfet_g5v0d10v5 of W = 4 µm carried 1.36 times a W = 1 µm one at tt, 0.67 times at ss_cold and 2.8 times at ff_hot_high in a single-device run, instead of 4 times. The native fingers are 7 µm wide, since a narrow native replica with its source near 2.1 V spread its offset by about 10 mV σ in a 30-sample trial, against 2.0 mV for a 14 µm replica. The upper follower needs no pfet bias, so its VCP port joins nothing inside the cell and is labelled on a stub. The capacitors are MOS gates drawn as ordinary fingers with row-end dummies. The cells are 8,534 µm² and 19,848 µm².

| Port | Description |
|---|---|
| AVDD, VSS | supply and ground |
| IN | tap from the tree |
| OUT | compare voltage |
| VBN, VCP | bias from the mirror |

### Kick bench

The kick bench `xschem/tb/kick.sch` biases both followers from the mirror with 250 nA and drives each input from an ideal source through 1 MΩ. The ladder taps near 2.1 V and 1.1 V have 0.76 MΩ and 0.73 MΩ of source resistance, and five switches add at most 90 kΩ, so 1 MΩ is the worse case for charge coupled into IN. A kit `cap_mim_m3_1` of 9.85 µm by 9.85 µm (200 fF nominal) is held at 1.1 V for the upper follower and 2.1 V for the lower one and switched onto OUT at 1 µs. The bench prints each follower's error 250 ns later against its value before the kick, its offset against its input and its quiescent current. `nitlay/post.py` gives kick_mv, the larger error of the two, and refuses a run whose output drifted by more than 0.05 mV in the 0.5 µs before the kick.

The figures are from `signoff sim signoff/nitlay.toml kick --samples 0` on the extracted netlists, and the mismatch figures from the same command with `--samples 40` at each corner, run on the follower's own branch before it was merged.

| Corner | Kick, upper (mV) | Kick, lower (mV) | Offset, upper (mV) | Offset, lower (mV) | Current of both (µA) |
|---|---|---|---|---|---|
| tt | −0.025 | 0.012 | 0.311 | −1.417 | 0.744 |
| ss_cold | 0.015 | 0.028 | −1.239 | −1.375 | 0.668 |
| ff_hot | −0.084 | 0.019 | 0.575 | −1.518 | 0.775 |
| ff_hot_high | −0.080 | 0.018 | 1.834 | −1.472 | 0.775 |

| Corner, 40 samples | Worst kick (mV) | Offset, upper, mean and σ (mV) | Offset, lower, mean and σ (mV) |
|---|---|---|---|
| tt | 0.176 | 0.80, 3.33 | −1.07, 2.97 |
| ss_cold | 0.306 | −0.76, 3.30 | −0.99, 2.94 |
| ff_hot | 0.173 | 1.06, 3.34 | −1.17, 2.98 |
| ff_hot_high | 0.166 | 2.32, 3.34 | −1.13, 2.97 |

Both followers restore the kick to within a tenth of the 0.5 mV of the project's row follower_kick at every corner, and within 0.31 mV over the samples. Together they draw 0.67 µA to 0.78 µA against the plan's 0.8 µA. Their offsets lie within −10.7 mV and +12.4 mV at three sigma, which the trim takes up with the ladder's spread.

As a hand check at tt, the upper output carries three sink units of about 61 nA, so its conductance near settling is I/U_T = 7.1 µS. With 200 fF of plate, 38 fF of extracted wiring and about 16 fF of native source junctions the time constant is 36 ns, against 30 ns to 36 ns in the extracted waveform between 20 ns and 120 ns after the kick. Projected from −11.2 mV at 50 ns this leaves −0.043 mV at 250 ns, where the bench reads −0.025 mV.

## Ports of the block

| Port | Direction | Description |
|---|---|---|
| AVDD, VSS | supply | analog supply of the string and the followers, ground |
| DVDD | supply | supply of the bit inverters |
| VBN, VCP | input | bias from the mirror |
| TRIMP0 to TRIMP4 | input | static code of the upper compare voltage, bit 0 the least significant |
| TRIMN0 to TRIMN4 | input | static code of the lower compare voltage |
| VTHP, VTHN | output | upper and lower compare voltages |

## Layout of the block

`nitlay/trim_ladder.py` draws the block from the saved cells, as `nitlay/block.py` draws the headstage. The string stands on top with its taps leaving its bottom edge. The upper tree stands to its right and the lower tree, mirrored, to its left, and each level of a tree takes two columns, so that the select and supply trunks of a column run straight. The bit inverters and a select channel stand above each tree, the followers at the outer edges, and the supply tracks run from edge to edge. The schematic `xschem/trim_ladder.sch` and the two tree schematics are written by `xschem/trim_ladder.py`, with each tree drawn as a column per level.

`signoff run` finds the block clean in DRC and LVS. It is 224,420 µm², most of it the 124 switches of the two trees with their columns, and the space under the string that holds only tap wiring. The block has no area row, and the next release shares one trim ladder between eight channels. `make check-layout` covers every switch of both trees, the inverters and the string's sections inside the block.

## Calibration, trim half

`nitlay/calibrate.py` takes the 32 compare voltages of one tree and picks the code whose dV lies nearest 0.5 V, where dV is VTHP − VREF for the upper tree and VREF − VTHN for the lower. Of two codes equally near, the one with the smaller dV is taken on either tree, since the narrower window keeps OUT farther from the ends of the inverter's range and kicks the idle comparator's plate a little less. A sweep with a missing, repeated or extra code, or a value that is no finite number, is refused. The trim bench's post script writes each run's picks, with its corner, supply and seed, to `build/calibration/trim/`, where the datasheet of build step 8 will read them. `tests/test_calibrate.py` holds a pick just past the 5 mV row, unequal candidates in both orders, a tie, and missing, short and garbled sweeps.

## Trim bench

The trim bench `xschem/tb/trim.sch` biases the block from the mirror with 250 nA, holds VREF at 1.6 V and takes AVDD and DVDD from the corner's supply. It sets the trim bits with `alter` and solves one operating point for each code, both trees stepping together, so that every mismatch sample is trimmed as it is. Its post script picks each tree's code and prints dv_error_mv, the worse error of the two picks.

The figures below are from `signoff run signoff/nitlay.toml` on the extracted netlists, on the commit that added this paragraph (its `spec/values.csv` and the records under `build/calibration/trim/`).

| Row | Runs | Worst | Range | Codes picked, upper and lower |
|---|---|---|---|---|
| threshold, 40 samples at tt | 40 | 3.70 mV at sample 17 | 0.62 mV to 3.70 mV | 13 to 16, 15 to 16 |
| threshold_corners | tt, ss_cold, ff_hot, ff_hot_high | 3.37 mV at ff_hot | 1.92 mV to 3.37 mV | tt 15 and 15, ss_cold 30 and 23, ff_hot 29 and 23, ff_hot_high 1 and 8 |
| threshold_supply_limits, 40 samples at 3.135 V | 40 | 3.32 mV | 0.56 mV to 3.32 mV | 28 to 31, 22 to 24 |
| threshold_supply_limits, 40 samples at 3.465 V | 40 | 3.86 mV at sample 7 | 0.89 mV to 3.86 mV | 0 to 2, 8 to 9 |

All three rows are met. At the supply limits some samples take the upper tree's end codes, 31 at 3.135 V and 0 at 3.465 V, so the upper tree has no code to spare there, as the second review of the plan foresaw (finding S3). The worst error at the limits is 3.86 mV, 1.1 mV inside the row.

## The ladder_tap_short fault

`tests/faults/ladder_tap_short.patch` joins the upper tree's output to tap UP15, the code that the trim picks at tt with nominal matching, in the layout generator and in the schematic, so that the planted copy stays clean in DRC and LVS. The switches of the tree still load the tap when another code is set, so the trim is stuck near UP15 rather than at it. In a copy with the patch applied, `signoff sim signoff/nitlay.toml trim --samples 0` gave 2.36 mV at tt, 60.2 mV at ss_cold, 62.8 mV at ff_hot and 84.9 mV at ff_hot_high. Two fault entries hold the patch against threshold_corners and against threshold.

In `signoff run` the entry against threshold_corners is caught with 84.92 mV at ff_hot_high. The entry against threshold is not caught. At 3.3 V the stuck tap is the tt pick itself, and over the 40 samples at tt the planted copy reads at worst 3.59 mV at sample 35, inside the 5 mV row, as the issue expected. It stays in the configuration as a listed miss.
