# MiM array

## Design

The headstage capacitors share one common-centroid array of cap_mim_m3_1 units. All their bottom plates are IN, and the top plates are G for Cs, OUT for Cf60 and a separate port OUT540 for Cf540, which the headstage switches between OUT and VREF for the range. The unit geometry is a named constant of the primitive spec.

| Capacitor | Units | Unit W = L (µm) | Unit by the kit formula (fF) | Total (fF) |
|---|---|---|---|---|
| Cs | 4 | 11.03 | 250.0 | 999.9 |
| Cf540 | 2 | 11.47 | 270.0 | 540.1 |
| Cf60 | 1 | 5.33 | 60.1 | 60.1 |

The kit formula is C = 2 fF/µm² · (W + 0.15 µm) · (L + 0.15 µm). Cs and Cf540 units are above 10 µm, so that the cap-high corner's growth of every plate edge by 0.095 µm adds less than 2 % to them (review finding 6). The core is three by three, with Cs in the corners, Cf540 left and right of the centre, Cf60 in the centre and a dummy above and below it, so that each capacitor has its centroid at the array's centre. A ring of sixteen dummy units and a p-tap guard ring on VSS surround the core.

| Port | Description |
|---|---|
| IN | bottom plates of the core |
| G | top plate of Cs |
| OUT | top plate of Cf60 |
| OUT540 | top plate of Cf540 |
| VSS | dummy units of the outer ring and the guard ring |

## Layout

The core bottom plates are joined by narrow metal3 bridges and a spine on the left rather than by one sheet, because a sheet under the gaps coupled the top-plate wiring to IN. Metal4 tabs lead each top plate into the gap above or below its row, where a via4 lands on a metal5 strap of its net. The straps end on metal4 trunks to the right of the array, where the ports are labelled. A dummy inside the core has both plates on IN and one in the outer ring both plates on VSS. The layout check confirms the closed guard ring and the size of the unit at every place of the pattern, dummy units included. The array is 8,774 µm², well above the plan's estimate of 2,000 µm² for the headstage MiM, because the dummy ring uses full units.

## Extracted capacitance

`tests/test_mim_capacitance.py` extracts the array with `signoff extract` and measures, with ngspice at tt and 1 kHz, the capacitance between G and IN and between OUT with OUT540 and IN.

| Capacitor | Kit formula (fF) | Extracted devices only (fF) | Extracted with wiring (fF) |
|---|---|---|---|
| Cs | 999.9 | 999.9 | 1047.7 (+4.8 %) |
| Cf = Cf60 + Cf540 | 600.2 | 600.2 | 630.0 (+5.0 %) |

The devices alone match the formula, which confirms the drawn geometry and the plate connections. With wiring both read about 5 % high against the test's 2 %. Magic's extraction adds the metal4 over metal3 overlap inside every unit as wiring between the plates, 11.4 fF on a lone 250 fF kit unit, although the capm plate lies between the two. Scaling that figure by unit area, the routing itself adds about 2 fF to Cs and 2.5 fF to Cf, 0.2 % and 0.4 %. The 2 % case stays in the tests as a listed miss, with its row in `signoff/pending`.
