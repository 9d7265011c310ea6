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

Each unit's top-plate contact is a strip down its middle. The core bottom plates are joined by narrow metal3 bridges and a spine on the left rather than by one sheet, because a sheet under the gaps coupled the top-plate wiring to IN. Metal4 tabs lead each top plate into the gap above or below its row, where a via4 lands on a metal5 strap of its net. The straps end on metal4 trunks to the right of the array, where the ports are labelled. A dummy inside the core has both plates on IN and one in the outer ring both plates on VSS. The layout check confirms the closed guard ring and the size of the unit at every place of the pattern, dummy units included. The array is 8,774 µm², well above the plan's estimate of 2,000 µm² for the headstage MiM, because the dummy ring uses full units.

## Extracted capacitance

`tests/test_mim_capacitance.py` extracts the array with `signoff extract` and measures, with ngspice at tt and 1 kHz, the capacitance between G and IN and between OUT with OUT540 and IN. It holds the extracted values within 2 % of the kit formula, and the extracted devices alone within 0.5 %.

| Capacitor | Kit formula (fF) | Extracted devices only (fF) | Extracted with wiring (fF) |
|---|---|---|---|
| Cs | 999.9 | 999.9 | 1012.2 (+1.2 %) |
| Cf = Cf60 + Cf540 | 600.2 | 600.2 | 609.5 (+1.6 %) |

Magic's extraction adds the metal4 over each top plate as wiring to the bottom plate, although the capm plate lies between the two. With the kit generator's default contact, which covers the whole plate, a lone 250 fF unit extracts 11.4 fF of such wiring, and the array read 1047.7 fF and 630.0 fF, 4.8 % and 5.0 % high. The units therefore carry their via3 contact over a tenth of the plate (`MIM_CONTACT_COVERAGE` in the primitive spec), which leaves 2.6 fF on the same unit. The contact then reaches only a strip of the top plate. The spreading resistance of the plate around that strip was neither extracted nor simulated, and the headstage step has to confirm that it does not slow the integrator.
