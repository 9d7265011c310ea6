Design review
=============

The plan of the front end was read by reviewers before any design work, and the faults they found are kept here with the case that shows each one, its fix and the test or run that covers it. Where that test belongs to a later build step, the entry says so, and the item stands in ``signoff/pending`` until the test exists. No limit of the specification was eased by any fix.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - serious
     - The idle comparator's 200 fF plate swings 1 V back to its tap at every reset. A 380 kΩ ladder tap is still 70 mV to 130 mV off when φ1 falls, so Cf·ΔV reads 14 % to 26 % high and the first period after a reversal 33 % to 100 % high.
     - Class-AB followers drive both compare voltages and settle such a kick within 0.5 mV before φ1 falls. Their offsets are trimmed with the ladder. The reversal_error row measures the first full period after a reversal.
     - The kick bench on the extracted followers (``signoff sim signoff/nitlay.toml kick``, and ``signoff run``) restores a 1 V swing of a 200 fF plate within 0.084 mV 250 ns later at every corner, and within 0.31 mV over 40 samples at each corner, held by the project's row follower_kick of 0.5 mV. The taps near 2.1 V and 1.1 V are 0.76 MΩ and 0.73 MΩ, not 380 kΩ, which only strengthens the case for the followers. The reversal case of the fvi bench is build step 6 and not built yet.
   * - 2
     - serious
     - OUT starts 5 mV to 8 mV from VREF, and with trim steps and comparator offset ΔV+ and ΔV− differ by up to 12.6 mV, which is 2.5 % on a polarity that shares the other's calibration.
     - Each polarity is calibrated on its own at ±1 nA and ±300 nA, and the calibrated-gain row takes the worse one. A level-shift capacitor in place of S3 is allowed.
     - The integrate bench of the headstage (``signoff sim signoff/nitlay.toml integrate``, extracted) reads OUT's start at 8.2 mV to 23.8 mV from VREF over the corners, against the project's row headstage_start_offset of 8 mV, which is listed as unmet. The finite-gain term is about 1 mV. Most of the rest is capacitance from G to Y times about 6.6 as Y moves from the trip point to VREF, and S1's charge on G (the headstage design note). The fvi bench at both polarities over the tt mismatch samples is build step 6 and not built yet.
   * - 3
     - serious
     - The loop's tracking lag charges all 5.65 pF at IN and is not linear in I. At 1.5 µA the part the calibration cannot absorb is 0.4 % to 1 % at 85 °C.
     - The headstage inverter runs at about 2.5 µA, OUT is not a pin, and the lag is budgeted and modelled.
     - The inverter runs at 2.50 µA at every corner, shown by the supply figure of the gain bench (3.0 µA with IBIAS and the VCP branch). The integrate bench of the headstage (``signoff sim signoff/nitlay.toml integrate``, extracted) gives the part of the lag that a line through 3 nA and 300 nA leaves at 100 nA as 0.37 % to 1.86 % of Cf·ΔV over the corners, 1.44 % at ff_hot, against the project's row headstage_lag of 0.3 %, which is listed as unmet. The fvi bench at ff_hot near 100 nA is build step 6 and not built yet.
   * - 4
     - serious
     - The loop holds G still, so a leak at G appears at the input multiplied by about 6.6. An n+ S1 on G would put about 2 pA at the input at 85 °C.
     - A pfet input, so that S1 on G is a pfet, S2a in a deep-n-well p-well at VCMD, a leakage budget with the factor 6.6, and no n+ on floating nodes.
     - The input is a pfet_g5v0d10v5 with its trip point at AVDD − 1.0 V (gain bench, all corners), S1 is ``compensated_switch_p`` and S2a is ``compensated_switch_pwell`` in a p-well on VCMD. The leakage bench on the extracted headstage (``signoff sim signoff/nitlay.toml leakage``) reads 0.016 pA at tt and ss_cold and 0.16 pA and 0.15 pA at ff_hot and ff_hot_high, against the stretch row of ±1 pA. A second simulation of S1's junctions on G gives 0.23 pA at the input at ff_hot, which agrees within 30 % (headstage design note). The fvi runs at ±100 pA are build step 6 and not built yet.
   * - 5
     - serious
     - The noise estimate left out the sampled kT/C of about 63 µV rms on G, which is 4 pA rms per period at 3 nA. A transient has no device noise, so a bench fed only from .noise would print a false pass of about 0.5 pA.
     - The noise bench adds switch noise as trnoise or an analytic kT/C term, and the 2 pA stretch row is expected to stand unmet with this analysis.
     - The stretch noise bench, compared with the kT/C hand estimate, build step 7. Not built yet.
   * - 6
     - serious
     - The cap-high corner raises MiM capacitance by 11.5 % and widens plate edges by 0.095 µm, so a correct design read 17 % to 19 % high against a 15 % limit at ss_cold.
     - The calibrated-gain row compares with the nominal of the run's cap corner, from a reference MiM of the drawn Cf geometry, and its limit is 10 %.
     - The Cf540 units of ``mim_array`` are 11.47 µm and the Cs units 11.03 µm. ``tests/test_mim_capacitance.py`` compares the extracted Cs and Cf with the kit formula. The fvi bench at all corners and the cf_small fault are build step 6 and not built yet.
   * - 7
     - serious
     - The CI time had no basis. The fvi bench alone might take one to three hours on two cores.
     - Each bench's cost is measured when it is built and kept in ``doc/ci_budget.md``, and the short forms are cut first.
     - ``doc/ci_budget.md`` holds the times of this step. Each later bench adds its own.
   * - 8
     - serious
     - A 0.42/0.5 S2a has 38 kΩ at ss, −40 °C, 3.135 V and VCMD 1.8 V, which is 251 ns with 6.6 pF against a 250 ns reset.
     - S2a is sized for a time constant of 30 ns or less at that crossing and sits in a p-well at VCMD.
     - S2a is 2/0.5 µm, 3.91 kΩ at the crossing by its sizing deck. The settle bench on the extracted headstage (``signoff sim signoff/nitlay.toml settle``) gives 21.1 ns at ss_cold with VCMD at 1.8 V and at most 21.1 ns at every corner and both ends of the VCMD range, held by the project's row s2a_settling. The integrate bench at ss_cold with VCMD at 1.4 V and 1.8 V leaves IN 0.58 mV and 1.07 mV from VCMD as PHI2 falls. The crossings study of the other blocks is build step 9.
   * - 9
     - serious
     - Shorting one ladder unit keeps the grid, so the trim finds a neighbour within 3.5 mV and the ladder_tap_short fault could never fail the threshold row.
     - The patch shorts the upper tree's output to the tap chosen at tt, so the other corners miss by about 105 mV.
     - The ladder_tap_short patch joins the upper tree's output to tap UP15, the tt pick. In a planted copy the trim bench reads 60.2 mV to 84.9 mV at ss_cold, ff_hot and ff_hot_high and 2.36 mV at tt, and two fault entries hold it against threshold_corners and threshold (trim ladder design note).
   * - 10
     - serious
     - The input_l_halved fault was expected not to fail the gain row, because halving the input L mainly raises gm.
     - None that keeps the design honest. The load is not weakened to catch the fault.
     - The input_l_halved fault entry of this step. The fault is not caught, with the gains given in ``doc/cascode_inverter.md``, and the miss is listed in ``signoff/pending``.
   * - 11
     - minor
     - g5v0d10v5 devices are not modelled below W = 0.42 µm, so a switch with half-size dummies needs a main W of 0.84 µm.
     - The primitive spec refuses a switch narrower than 0.84 µm, and the charge and diffusion budgets were doubled.
     - ``tests/test_spec.py`` checks 0.84 µm and 0.839 µm. The layout check confirms half-width dummies on both switch cells, and its tests plant dummies of the wrong width.
   * - 12
     - minor
     - At 3.135 V the top upper code reached only 2.098 V with a 7 mV LSB.
     - The LSB is 7.5 mV, for a span of ±116 mV.
     - The trim bench on the extracted trim ladder (``signoff run``) meets the threshold row with 3.70 mV at worst over 40 samples at tt and threshold_corners with 3.37 mV. The second review below found that the step was still short at the supply limits.
   * - 13
     - minor
     - The first logic stage after a comparator sits at mid-rail in every auto-zero and draws 20 µA to 31 µA at 0.42/0.5.
     - It is on DVDD and current-starved or gated.
     - The latches of build step 5 read Y2 with a NAND2 or NOR2 on DVDD whose nfet or pfet stack is open while BLANKB is low. Schematic runs of each latch with Y2 at 2.3 V and BLANKB low, made while the latches were built and not kept, drew at most 0.65 nA from DVDD, at ff_hot_high. The supply bench of build step 6 measures DVDD with the sequencer. Not built yet.
   * - 14
     - minor
     - The ladder draws about 2.8 µA at ff_hot_high because of the res_xhigh_po temperature coefficient.
     - The ladder runs at 1 µA behind followers.
     - The supply bench, build step 6. Not built yet.
   * - 15
     - minor
     - IN follows VCMD only at a reset.
     - A command step is issued with an RST pulse, and the datasheet says so.
     - The headstage datasheet, build step 8. Not written yet.
   * - 16
     - minor
     - dummy_removed catches only when the removed dummy is on the gate side of the comparator's auto-zero switch.
     - The patch names that dummy.
     - ``tests/faults/dummy_removed.patch`` removes the gate-side dummy of ``compensated_switch_t``, in layout and schematic, so every T-switch loses it, the first-stage switch of the rising comparator among them. Its [[fault]] entry must fail comparator_offset. The offset bench reads trips up to 20 mV away, and a patched copy fails the row at −7.35 mV at tt in ``signoff sim`` (comparator design note).
   * - 17
     - minor
     - The 60 fF range has a loop gain of about 10 with 5 pF at IN.
     - It is characterised in the datasheet and carries no binding row.
     - The headstage datasheet, build step 8. Not written yet.
   * - 18
     - minor
     - At 100 pA the comparator output crosses the logic threshold very slowly.
     - The output is a latch with hysteresis that only the sequencer clears.
     - The delay bench on the extracted window comparator runs a whole period at 100 pA on 600 fF each way and counts one edge of UP and one of DN at every corner, held by the project's row comparator_single_edge. The fvi runs at ±100 pA are build step 6 and not built yet.
   * - 19
     - minor
     - The gain bench measured only at Vout = Vin.
     - It also prints the gain at the window edges, held by a stretch row.
     - The gain bench of this step prints low_gain_db and high_gain_db, and ``nitlay/post.py`` gives window_gain_db to the inverter_gain_window row, at least 75.9 dB at every corner.
   * - 20
     - minor
     - Charge on G reaches OUT multiplied by about 5.6, which is 40 mV on 60 fF.
     - It is calibrated away, and the 60 fF range is characterised only.
     - The integrate bench of the headstage reads the G step when S1 opens as −0.46 mV to −0.52 mV over the corners, about 0.5 fC on G. The multiplying factor is (Cs + 5 pF + Cf)/Cs, about 6.6, not 5.6 as the plan gives, so this is about 6 mV at OUT on 600 fF. The 60 fF range reads its slope 30 % to 56 % off over the fit, and at ff_hot_high the charge steps carry OUT out of the window. The datasheet is build step 8 and not written yet.
   * - 21
     - minor
     - After calibration 1 mV of AVDD moves the reading by about 0.13 %.
     - The datasheet states the sensitivity.
     - The headstage datasheet, build step 8. Not written yet.
   * - 22
     - minor
     - The reviewers disagreed on whether 20 ns of comparator delay fits in about 0.6 µA per stage.
     - The comparator step measures it.
     - The delay bench on the extracted window comparator reads 236 ns to 251 ns for UP and 480 ns to 550 ns for DN at 0.5 V/µs, against the project's row comparator_delay of 20 ns, which is listed as unmet. Finding C1 below gives the cause.

Second review of the plan
-------------------------

The second review read the plan and the specification without simulating. Each case was then run in the shortest form that could show it, one device at one corner or a calculation, on the kit's models. All three held. The parts they touch are not built yet, so their rules went into the changes to the plan (``doc/plan_changes.md``) and their cases into ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - serious
     - The comparator's 0.84/0.5 µm pfet auto-zero switch leaks into its 200 fF gate node at ff and 85 °C. With its gate at AVDD it draws 1.55 pA, and with its gate 0.33 V lower at DVDD 3.135 V it draws 630 pA, against a budget of 33 fA. At 100 pA that reads 4.7 % and about 1900 % high. The reviewer's estimate of 1 pA was far too low, and equal supplies do not help.
     - Every comparator auto-zero switch becomes a pfet T-switch, two pfets in series with an nfet that clamps their midpoint to VSS while open, which leaked 18 fA in the same run. The auto-zero phases swing to AVDD through level shifters. The review of the changed plan below added the order in which the T-switch opens.
     - A single-device DC run at ff, 85 °C on the kit models. The droop bench on the extracted comparators reads the drift of G1 over 3 ms as 0.70 mV to 0.71 mV for the rising comparator and 0.58 mV for the falling one at ff_hot and ff_hot_high, at both DVDD levels, against the project's rows comparator_droop and comparator_falling_droop of 0.5 mV, which are listed as unmet (finding C4). At tt and ss_cold it reads 0.02 mV to 0.15 mV.
   * - S2
     - serious
     - A reversal in mid-period hides a compare voltage that a follower left off after its kick, because the mixed interval is not counted. With 20 mV left off the first full period reads within 0.08 % after a mid-period reversal, against 4.17 % after a reversal during a reset. The plan also reversed in one direction only.
     - The fvi bench changes the current during a reset, from +30 nA to −30 nA and back, and reports the worse first full period, timed from the pulse of that reset.
     - A calculation with the plan's values. The rule is part of the fvi bench of build step 6, listed as plan:case:reversal_in_reset.
   * - S3
     - serious
     - VREF is fixed while the compare voltages follow AVDD, so at 3.135 V the upper tap must move 110.5 mV of its ±116 mV span. That leaves 10.4 mV for tap mismatch and follower offset, against about 9.5 mV at 3σ, and the specification samples mismatch only at 3.3 V.
     - The trim keeps the 5 bits that the locked row describes, and each fine section is centred on the middle of the taps that the supply range needs, which leaves at least 15.4 mV of tap and follower error at either supply limit. A 6-bit trim was worked out as well and not taken (see the review of the changed plan below).
     - The trim bench meets the project's row threshold_supply_limits with 3.32 mV at worst over 40 samples at AVDD 3.135 V and 3.86 mV at 3.465 V. Some samples take the upper tree's end codes at both limits (trim ladder design note).

Review of the changed plan
--------------------------

The changes to the plan were then read by a reviewer who had only the specification, the architecture and the changes. The reviewer rebuilt the inverter and mirror from the changes, which gave the same 75.3 dB at ff_hot, and worked each case with short single-point runs on the kit's models. The comparator does not exist yet, so the first case used a stand-in first stage with ideal gate edges. Every fix went into ``doc/plan_changes.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - When both pfets of a T-switch open together, their floating midpoint rises towards AVDD (3.43 V at ff_hot_high) and part of that charge reaches the gate node, which no dummy on the outer terminals cancels. In a stand-in first stage with Cs of 200 fF this moved the offset by −4.6 mV at tt, −4.8 mV at ff_hot, −5.5 mV at ff_hot_high and −1.7 mV at ss_cold, against the ±2 mV row, and by up to +74 mV with the shunt on the pfet gate line.
     - The gate-side pfet opens first, the outer pfet about 5 ns later and the shunt after that, and the gate-side dummy is sized on the offset bench (0.52 µm in the stand-in, within ±0.4 mV). The layout check takes such a dummy width from the primitive spec. The T-switch is adopted only when the offset bench of the real comparator holds its mean well inside the row.
     - The stand-in runs of the review. The built T-switch opens in this order. Each dummy's edge leads its pfet's edge by 0.59 ns to 0.87 ns inside a level shifter without load, and by 5.5 ns to 6.5 ns at the 50 % points with the lines of both comparators on it (finding C6). On the extracted comparators with a 0.62 µm dummy the offset bench reads the rising comparator at −1.85 mV to +0.90 mV and the falling one at −0.35 mV to +1.79 mV as mean ± 3σ over 40 samples at each corner, so comparator_offset and comparator_falling_offset are met. With nominal matching the means lie between −1.11 mV and +1.57 mV over the corners and both AVDD limits, which is inside the row but not well inside it, so plan:case:t_switch_charge stays open (finding C3).
   * - R2
     - minor
     - The level shifters now draw their switching charge from AVDD, which the supply row counts. At 0.8 MHz they take 0.52 µA to 0.90 µA, which raises the worst corner from 8.8 µA to about 9.7 µA against 10 µA.
     - The supply budget gets a line for them, and only the auto-zero pfets and their dummies are shifted. The shunts and the plate switches stay on DVDD phases.
     - The review's transient of the shifters. The supply bench of build step 6, listed as plan:case:shifter_supply.
   * - R3
     - minor
     - The reversal rule said only that the current changes in reset. In an ideal-element headstage a reversal just before φ1 falls left 0.29 % in the first period, against 0.03 % at the start of the reset, so the figure was not repeatable.
     - The reversal is fixed at the start of the reset, and a second pair of reversals just before φ1 falls is held to the same row.
     - The review's ideal-element run. The reversal case of the fvi bench, build step 6, listed as plan:case:reversal_in_reset.
   * - R4
     - minor
     - The 6-bit trim of the first change departed from the locked threshold row, which speaks of a 5-bit trim, and a finer step made the row easier to meet. The change also understated its case, since the 5-bit span left 5.75 mV of ladder range at 3.135 V.
     - The trim stays at 5 bits and 7.5 mV, with each fine section centred on the middle of the taps that the supply range needs.
     - The project's row threshold_supply_limits with the trim bench of build step 4, listed until it exists.

The reviewer also worked cases that did not hold. S1 keeps 0.53 V of off margin at ff_hot_high with DVDD at 3.135 V. The T-switch leaks 13 fA to 34 fA at ff and 85 °C, inside the 33 fA budget. The gain of the changed inverter stays at 75.3 dB or more at the trip point and 76.0 dB at the window edges. The single reference unit spreads every mirrored current by about 4.9 % σ, which keeps the supply row at tt. The gate node of the comparator that does not fire reaches AVDD but does not pass it. The reviewer did not examine the real comparator, the follower's recovery, the sequencer, noise, area, the sf and fs corners, the VCMD crossings or any extracted layout.

Second review of the changed plan
---------------------------------

After the corrections above, a second reviewer who had only the specification, the architecture and the changes read the plan again. It found no serious fault. Its stand-in comparator stage with the ordered T-switch and a 0.52 µm dummy gave offsets between −0.21 mV and +0.42 mV over the four corners, and the same stage without the gate-side dummy gave −4.7 mV to −9.3 mV, so the dummy_removed fault keeps its meaning.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R5
     - minor
     - The reversal rule timed the first period from the start of the reset, while the calibrated period runs from pulse to pulse. If the sequencer issues its pulse at the end of a 250 ns reset, a circuit with no reversal error reads 2.4 % at 30 nA.
     - The first period runs from the UP or DN pulse of the reset in which the current changed to the next pulse.
     - A calculation. The reversal case of the fvi bench, build step 6, listed as plan:case:reversal_in_reset.
   * - R6
     - minor
     - The changes did not say where the rows threshold_supply_limits and comparator_droop are bound. A sample with 16 mV of tap and follower error passes the locked threshold row at 3.3 V and misses by 5.5 mV at 3.135 V, which only the new row sees.
     - Already handled in the configuration, where both are binding rows of ``signoff/nitlay.toml`` and stand in ``signoff/pending`` until their cells exist. The changes now say so.
     - The two rows themselves.

The reviewer also asked that the comparator's first stage trip below about 2.8 V at ff_hot_high, where the T-switch leak turns over, that the dummy's edge lead the gate-side pfet's edge, and that the three opening steps not delay φ2. These went into the changes as rules for the comparator. Its shifters drew about 145 nA each at 0.8 MHz and bounced AVDD by up to 11 mV, which moved the offset by 0.035 mV.

Findings of the headstage step
------------------------------

These were found while the headstage of build step 3 was built and measured. They are recorded with the run that showed each one.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - H1
     - serious
     - Capacitance from G to Y, OUT or OUT540 acts as feedback capacitance multiplied by (Cs + 5 pF + Cf)/Cs, about 6.6, and it turns Y's move from the trip point to VREF into a start offset. The first layout held 1.50 fF from G to Y, and the extracted headstage read its slope 4.8 % high and its start 17.2 mV off at tt.
     - The trunks of the inverter and of S1 put a supply between G and Y, which brought G to Y to 1.14 fF, 0.73 fF of which lies between the source and drain of S1 itself. The slope and the start offset stay outside the project's rows and are listed. Both are calibrated away in build step 6, and they take 4 % to 9 % of the 10 % calibrated-gain row.
     - The integrate bench on the extracted headstage, before and after the change (headstage design note).
   * - H2
     - minor
     - The schematic netlists that LVS reads carry no junction areas, so each diffusion of S1 on G leaked 33 fA in a schematic run at every temperature, and the leakage bench read 0.17 pA to 0.27 pA on schematics.
     - The leakage row is read on the extracted netlist only, whose devices carry their drawn areas.
     - The leakage bench on the extracted headstage.
   * - H3
     - minor
     - The plan multiplies charge on G by about 5.6 at OUT, which leaves out Cs itself.
     - The factor is (Cs + 5 pF + Cf)/Cs, about 6.6 at tt and 7.3 at the cap-low corner.
     - The start offset of the integrate bench, explained within 0.1 mV at tt by this factor (headstage design note).
   * - H4
     - serious
     - The tracking-lag budget of 0.3 % at 2.5 µA does not hold for the built loop. Its settled subthreshold lag is 0.44 % at ff_hot and 0.33 % at tt, because the 99 fF on G counts 6.6 times (6.3 pF in effect at IN), the inverter delivers 1.33 times the input current for the load at Y and OUT, and I/gm is 63 mV at 85 °C. After S3 closes, Y's step disturbs VBN and VCP, and the loop settles with about 200 ns, which takes the bench's figure to 1.44 % at ff_hot and 1.86 % at ff_hot_high.
     - Not settled in this step. The native cascode gates on a filtered net of their own halve the figure at no current (0.66 % at ff_hot). Meeting 0.3 % takes about 5 µA in the inverter, which the supply row of 10 µA cannot carry beside the plan's 9.7 µA worst case, so either budget must change at plan level. The project's row headstage_lag stays unmet and listed.
     - A study on edited copies of the extracted integrate decks (headstage design note, section on the lag).
   * - H5
     - serious
     - On the comparators' and followers' VBN and VCP, Y's step at S3 moves the trip point for microseconds, and on 60 fF OUT peaked 6.9 mV from VTHP.
     - The headstage takes a mirror of its own.
     - range60 bench.

Findings of the trim ladder step
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - minor
     - This ngspice does not apply the temperature coefficient of the res_xhigh_po body, which the kit writes as a voltage-dependent resistor. A 1,000 µm strip reads the same at 25 °C and 85 °C, so the ladder draws 1.17 µA at res low and 85 °C in simulation against 1.34 µA by the kit model (1.41 µA at 3.465 V). No sign-off run would show the higher current.
     - The tap voltages are ratios and do not change. The supply budget takes the model's figure, which ``nitlay/ladder.py`` (``string_current``) computes from the drawn string.
     - Single-strip ngspice runs at 25 °C and 85 °C, and the trim ladder design note.

Findings of the comparator step
-------------------------------

These were found while the comparators of build step 5 were built and measured on their extracted layouts, C6 when they were driven from the trim ladder, and C7 when they were driven by the headstage. None of them is settled, apart from the track order inside the T-switch in C3 and the timing of C7.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - serious
     - After each reset the plate steps 0.5 V from its compare voltage, so each first stage idles at a rail. When OUT ramps through the compare voltage, the first stage's drive grows only as I·s·t/(n·U_T), and its output needs about √(2·n·U_T·C·ΔY/(I·s)) to swing back. The delay follows a square-root law in the ramp, so the two-point calibration leaves about 1 % of reading at 100 nA for 47 ns against 0.41 % for the plan's 20 ns. The extracted window comparator takes 236 ns to 251 ns for UP and 480 ns to 550 ns for DN, because the long Y1 and Y2 wires of the block add to C and the falling comparator's first stage must swing 2.2 V.
     - Not settled. A schematic study of stand-in comparators found no front end within 20 ns and the 2.4 µA line. A pfet diode of 0.42/2 µm on the falling comparator's Y1, with its second stage at 0.5 µA, brought its delay from 117 ns to 141 ns down to 30 ns to 39 ns within ±0.74 mV of offset, but it set the latch twice in some slow ramps. Ideal clamps of 20 mV on each stage's idle side reach 18 ns to 21 ns and draw about 3 µA more. A compact layout and a front end whose input device is off while it idles are the next steps, and such a change of the plan needs a fresh review.
     - The delay bench and the project's row comparator_delay, listed as unmet. The study's stand-in runs, not kept.
   * - C2
     - serious
     - The comparator that did not fire swings its plate 1 V back to its compare voltage at each reset, and its first stage must then recharge the 200 fF gate node through its own gm. In the extracted window comparator G1 of the falling comparator still rose 2 mV in the last 24 ns before DAZ1 fell, and in the 100 pA period that followed an UP period DN fired 4.1 mV to 7.1 mV before OUT reached VTHN over the corners, 5.9 mV at tt, against 0.5 mV in a stand-alone run from rest.
     - Not settled. A longer auto-zero for the comparators, an earlier return of the idle plate, or more gm in the first stage. The error appears in the first period after a reversal.
     - The 100 pA periods of the delay bench (slow_delay_ns), and the reversal case of the fvi bench of build step 6, listed as plan:case:idle_autozero.
   * - C3
     - serious
     - The offset of the extracted comparator is the sum of several charges of a few millivolts each. The fall of the T-switch's midpoint M to VSS reached A through 0.67 fF of adjacent track, the dummy's gate line couples 0.21 fF to A, and the same comparator read 3 mV to 4 mV higher with one comparator on the shifter lines than with two, which we take to come from the edge rate of the lines.
     - The track of M now stands behind that of B inside the T-switch (0.37 fF to A), and the dummy was sized on the extracted offset bench with both comparators on the shifter lines, to 0.62 µm. The offset rows are met, but the nominal means reach −1.11 mV and +1.57 mV at the AVDD limits, and they hold only for shifters loaded as in the bench.
     - The offset bench (``signoff sim signoff/nitlay.toml offset``) with 0.5, 0.6 and 0.62 µm dummies and with one or two comparators on the lines. Listed as plan:case:t_switch_charge and plan:case:shifter_load.
   * - C4
     - minor
     - The gate node of each comparator carries three p+ regions of 0.59 µm² in all, the inner pfet's source and the dummy's two terminals, which leak about 38 fA at 85 °C, and the inner pfet adds about 9 fA because its gate stands 1.5 V above its source in the rising comparator. The droop reads 0.70 mV to 0.71 mV and 0.58 mV against 0.5 mV.
     - Not settled. Letting the dummy share its diffusion with the inner pfet would save about a third of the junction current. The layout generator draws every finger as a device of its own and cannot share a diffusion today.
     - The droop bench, held by comparator_droop and comparator_falling_droop, listed as unmet.
   * - C5
     - serious
     - The window comparator is 32,049 µm² against the plan's 3,000 µm² for two comparators, so with the 20,986 µm² headstage the channel would already pass the 50,000 µm² of the area row before the sequencer. Its long lines also cost current: the window comparator and its shifters draw 2.81 µA to 3.02 µA at 0.8 MHz against the 2.4 µA line, 1.5 µA of it in the stages.
     - Not settled. The blocks were routed in channels around rings of every structure, which the plan's estimate did not allow for. A compact layout of the comparators is needed before the channel of build step 6.
     - ``signoff run`` (window_comparator.area_um2) and the delay bench (avdd_ua), held by the project's row comparator_supply, listed as unmet. The area row is build step 6.
   * - C6
     - serious
     - With each compare voltage from its follower of the trim ladder at its trimmed code, and one mirror for the ladder and both comparators, the rising comparator reads −1.99 ± 0.62 mV at tt, −2.85 ± 0.71 mV at ff_hot and −2.76 ± 0.70 mV at ff_hot_high over 40 samples, against ±2 mV, and the falling one −1.82 mV at worst. When DAZ1 falls, the dummy turns on 5.5 ns to 6.5 ns before the loaded AZ1B opens the gate-side pfet, its charge is drawn through Cs from the follower's output, VTHP dips 14 mV to 19 mV, and PHI2 lets the plate float at the dipped level before G1 is fixed. The bench-sized dummy works only while an ideal compare voltage supplies its charge.
     - Not settled. Stand-in decks of the same extracted cells with nominal devices, not kept, tried five repairs. The dummy turned on after the gate-side pfet had opened (from the DAZ1O shifter, 10 ns later) made the offset independent of the source within 0.2 mV, but the dummy then takes all its charge from G1, +8.2 mV to +11.9 mV with 0.62 µm and +7.4 mV to +9.0 mV with 0.42 µm, the narrowest that the kit models. The outer pfet opened first (DAZ1O 8 ns before DAZ1) held the source's share within 0.7 mV, but no dummy from 0.52 µm to 0.84 µm kept both comparators within ±1.3 mV over the corners and both AVDD limits. The plate released first (PHI2 5 ns or 25 ns before DAZ1) read −6.0 mV to −11.5 mV. A capacitor of 0.5 pF on each compare voltage left 1.8 mV to 5.9 mV of kick after 250 ns against the 0.5 mV of follower_kick. A hold capacitor switched onto each compare voltage only for the release, with ideal switches, read −1.4 mV to +0.2 mV at 2 pF through 2 kΩ and −1.6 mV to +0.1 mV at 4 pF through 5 kΩ, which the spread of the samples takes past −2 mV at ff_hot, and it needs a phase of its own. A front end that meets the row needs a compare voltage that is stiff while G1 is fixed, or a T-switch whose gate-side charge balances without the source, and either is a change of the plan for a fresh review.
     - The offset_ladder bench, held by the project's rows comparator_offset_ladder, comparator_falling_offset_ladder and their supply-limit twins. The rising rows are listed as unmet.
   * - C7
     - serious
     - OUT, released on the comparators' PHI2 edge, kicked the plates before AZ1B opened the gate-side pfets. The falling comparator read −1.96 ± 0.55 mV at ff_hot.
     - The headstage's PHI2 falls 4 ns later.
     - offset_headstage, −1.25 ± 0.53 mV.

Review of the split bias and the headstage's clamp phase
--------------------------------------------------------

The change of the bias and of the headstage's φ2 in the changes to the plan was read by a reviewer who had only the specification, the architecture and the changes. It worked its cases by hand and with three short runs of single copy chains and one auto-zero pfet on the kit's models. It did not examine the sequencer's edge skew, the size of S2b's kick, mismatch away from tt, the comparator chain, area or layout. The first form of the change fed both mirrors from a copy of IBIAS, and its fixes went into the changes.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 26 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - B1
     - serious
     - With both mirrors fed from a copy, the bias branches drew 1.5 µA against 0.5 µA, and with the copy's error of 3.1 % to 4.7 % the worst corner of the supply budget came to about 10.2 µA against the 10 µA row.
     - The headstage's mirror takes IBIAS itself, and only the comparators' and followers' mirror is fed from a copy. The worst corner then comes to about 9.8 µA, or about 10.0 µA with the level shifters at 0.9 µA, so the budget keeps no margin. Not settled.
     - The reviewer's count of the branches and its run of the copy chain. The supply bench of build step 6, listed as plan:bench:supply.
   * - B2
     - minor
     - A copy of 2/8 µm devices spreads each copied current by 4.9 % σ, which no budget carries. On the headstage it would raise the lag line from 0.3 % to about 0.39 %.
     - Fixed by B1 for the headstage. The copy's sizes and its mismatch line in the supply budget come with the bias cell of build step 6.
     - The reviewer's 30 mismatch samples of the copy chain at tt.
   * - B3
     - minor
     - AZ1B at half of AVDD leaves the gate-side pfet at about 67 kΩ at ff and 85 °C with its node at 2.8 V, so the headstage's φ2 edge may still reach the gate node.
     - Not settled. On the extracted blocks the headstage's φ2 at 27 ns and 28 ns read within 0.1 mV, and the sequencer of build step 6 may time it from AZ1B instead.
     - The reviewer's run of one pfet. The offset_headstage bench.
   * - B4
     - minor
     - The range60 bench ran one φ2 for all blocks on a timing that the sequencer does not have.
     - The bench now runs the front end's phases, with the headstage's own φ2.
     - The range60 bench.
   * - B5
     - minor
     - The second mirror's unit was not stated. Followers with 1/4 µm sinks on the 4/1 µm units of the revised inverter would carry about 15 nA.
     - The second mirror has the units of the stages and followers that it biases.
     - The changes to the plan.
   * - B6
     - minor
     - The eight-channel tile of the next release shares one bias, so each channel's S3 step would reach the other seven.
     - Each channel of the tile takes its own pair of mirrors from the tile's reference. Listed with the tile as plan:next:recording_tile.
     - None before the next release.
   * - B7
     - minor
     - With both mirrors on copies, about six shot-noise sources would feed the headstage's VBN.
     - Fixed by B1, since the headstage's mirror takes IBIAS itself.
     - The reviewer's hand calculation.

