# Comparator gain stages and latches

## Design

Each comparator amplifies the step on its gate node through two cascoded inverter stages and then sets a latch on DVDD. The stages are the integrator inverter's circuit at the comparator's own sizes, as the design note "Integrator inverter and bias mirror" describes it. A pfet_g5v0d10v5 input drives Y through a pfet cascode on VCP, and the load is a number of current-source units, each an nfet_g5v0d10v5 of 1/4 µm under an nfet_03v3_nvt of 1/0.9 µm on one gate VBN. Every unit mirrors the mirror's single 250 nA unit, so the first stage with two units draws 0.5 µA and the second with one unit draws 0.25 µA.

| Cell | Device | Model | W/L (µm) | Fingers |
|---|---|---|---|---|
| comparator_first_stage | input | pfet_g5v0d10v5 | 2/1 | 1 |
| | cascode | pfet_g5v0d10v5 | 2/1 | 1 |
| | source_cascode | nfet_03v3_nvt | 1/0.9 | 2 |
| | source | nfet_g5v0d10v5 | 1/4 | 2 |
| comparator_second_stage | input | pfet_g5v0d10v5 | 1/1 | 1 |
| | cascode | pfet_g5v0d10v5 | 1/1 | 1 |
| | source_cascode | nfet_03v3_nvt | 1/0.9 | 1 |
| | source | nfet_g5v0d10v5 | 1/4 | 1 |

The rising latch, which serves the upper comparator, reads IN, the second stage's output, with a NAND2 of IN and BLANKB whose output SETB sets a NAND SR latch. A low SETB sets Q high, and a low CLRB clears it. The falling latch of the lower comparator inverts BLANKB to BLANK and reads IN with a NOR2 of IN and BLANK. Its output SET is inverted to SETB, which drives the same NAND latch. Every pfet is 0.84/0.5 µm. The nfets of the NAND gates are 0.84/0.5 µm, and those of the NOR2 and of the two inverters are 0.42/0.5 µm.

IN rests near 2.3 V during auto-zero, where both devices of an ordinary gate would conduct. While BLANKB is low, the NAND's nfet stack or the NOR's series pfets are open, so the gate that reads IN holds its output at the idle level and draws no current through IN's devices (design review finding 13).

## Ports

| Cell | Port | Description |
|---|---|---|
| comparator_first_stage, comparator_second_stage | AVDD, VSS | analog supply and ground |
| | G | input |
| | Y | output |
| | VBN | current-source gate, from the mirror's IBIAS pin |
| | VCP | pfet cascode gate, from the mirror |
| comparator_latch_rising, comparator_latch_falling | IN | the second stage's output |
| | BLANKB | blanks the input gate while low |
| | CLRB | clears Q while low |
| | Q | goes high when IN passes the input gate's threshold in the latch's direction, and stays high until CLRB |
| | DVDD, VSS | logic supply and ground |

## Layout

The stages are drawn like the integrator inverter. The two pfets stand in one row in an n-well on AVDD, and the native cascodes and the current sources stand in two rows inside a p-tap ring. The metal3 trunks follow the port order, so VSS runs between G and Y as it does in the integrator inverter.

In each latch the devices of one kind and size share a row, with a dummy of the row's size at each end. The pfets stand in one row in an n-well on DVDD. The rising latch has one row of nfets, and the falling latch has a row of its 0.42 µm nfets above a row of its 0.84 µm nfets. SETB and QB join both rows and run on trunks of their own beside the ports.
