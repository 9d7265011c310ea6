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
