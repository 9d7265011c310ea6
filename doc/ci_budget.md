# CI budget

CI must end within 60 minutes on a machine of two cores. Each bench's cost is measured when it is built, on the extracted netlist, and recorded here, so that the short forms of later benches can be planned against what is left.

## Build step 1

The machine of these measurements has 8 cores. Times are wall-clock seconds of single runs.

| What | Time (s) | Measured with |
|---|---|---|
| `make` from a clean tree (device cells, two layouts, three netlists) | 2.3 | `time make -j4` after `rm -rf build` |
| `signoff run signoff/nitlay.toml` | 21.5 | `/usr/bin/time` on the whole run |
| of which drc, lvs and pex of both cells | 11.2 | the check times in its report |
| of which the spec rows (gain bench, 4 corners and 40 samples) | 7.4 | the check time in its report |
| of which the input_l_halved fault (copy, rebuild, 40 samples) | 11.5 | the check time in its report |
| one gain-bench run of ngspice on the extracted netlists | 0.61 | `/usr/bin/time ngspice -b run.sp` in the run folder of `signoff sim` |
| one `signoff sim signoff/nitlay.toml gain --corner tt --samples 0`, with extraction | 3.5 | `/usr/bin/time` |
| `bash .ci/run` on a clean clone, with apt and pip installs | 49 | `/usr/bin/time bash .ci/run` |

Signoff spreads the runs of a check over the cores, so on two cores the spec and fault checks take up to four times as long, about 80 s together. The whole CI run of this step stays well under five minutes.
