# nitlay

nitlay is a Python library of SKY130 layout primitives and the
current-to-frequency front end built from them: the integrating headstage of a
whole-cell patch-clamp recorder, after "An Integrated Patch-Clamp Amplifier in
Silicon-on-Sapphire CMOS". An input current is integrated on a feedback
capacitor, and the rate of resets is f = I / (Cf·ΔV).

Every cell is drawn by Python that writes Magic Tcl. The primitives are
parameterised generators:

| Primitive | Contents |
|---|---|
| `mirror` | bias mirror from IBIAS with dummies and a closed ring |
| `cascode_inverter` | the integrator's cascoded inverter with dummies and rings |
| `compensated_switch` | pfet, nfet or transmission gate with half-size dummies, and the pfet T-switch with a bench-sized gate-side dummy |
| `mim_array` | common-centroid MiM unit array with dummy units and a ring |
| `res_ladder` | res_xhigh_po string with fine sections, dummy strips and a ring |

The front-end blocks built from them are `headstage`, `comparator`,
`window_comparator`, `reset_sequencer`, `trim_ladder`, `channel` and
`frontend`. Built so far: `mirror`, `cascode_inverter`, `compensated_switch` (the pfet, nfet, transmission-gate, isolated p-well and T-switch variants), `mim_array`, `res_ladder`, the compare-voltage followers, the level shifter, the comparator's gain stages, latches and capacitors, and the `headstage`, `trim_ladder`, `comparator`, `comparator_falling` and `window_comparator` blocks.

## Use

On a fresh machine, from the repository root:

    make          # builds every layout, netlist and view
    make test     # runs pytest, the layout check, `signoff run signoff/nitlay.toml`, prints signoff/pending

The first of them makes a virtual environment in `build/venv` with the
machine's `python3` (3.11 or later) and installs the package and its test
tools into it, so neither command needs any set-up beforehand. The project
also needs Magic, netgen, xschem, ngspice, KLayout and the sign-off command
`signoff`, which come with the machine, and the sky130A kit under
`$PDK_ROOT`. CI runs `bash .ci/run`, which installs the Debian packages that
the two commands use and then runs them with an empty HOME.

Only `SIGNOFF PASS` on the last line of `signoff` is signed off.
`SIGNOFF OPEN` means that every failure is listed, with its reason, in
`signoff/pending`.

## Folders

| Folder | Contents |
|---|---|
| `nitlay/` | Python package: primitive spec, floor plans, Magic Tcl writer and generators, layout check, bench post-processing, paper figures |
| `xschem/` | cell schematics and symbols, `xschem/tb/` testbenches |
| `model/` | Verilog-A model of the headstage (build step 8) |
| `cace/` | one CACE datasheet per block (build step 8) |
| `signoff/` | `nitlay.toml`, the locked limits, `pending` |
| `lef/` | committed LEF of headstage and frontend (build step 8) |
| `doc/` | design notes, design review, changes to the plan, CI budget |
| `tests/` | pytest; `tests/cases/` our own inputs, `tests/fixtures/` files from elsewhere, `tests/faults/` planted-fault patches |
