# Design notes

This file keeps every design failure met while building canary-therm, with its cause and fix, and the record of the transfer decision. Figures name the run that made them. All of them come from the schematic.

## Transfer decision

The transfer sweep (`make transfer`, `scripts/transfer_sweep.py`) holds the core, the mirror array and the start-up circuit at one array code and sweeps temperature from -20 to 100 C, at every array code and at tt, ss, ff, sf and fs. The gates it is held to are at least 0.5 mV per LSB, a slope within 1.4 % of typical at ss and ff, curvature within 1 C at typical after the best straight line, a code that rises with temperature, and a change of VA - VB of at most 0.25 mV for 1.595 to 2.005 V.

### Attempt 1: VB from a pfet_01v8_lvt diode

This is the pair of the plan: VA from the nfet_01v8 stack node and VB from a pfet_01v8_lvt diode (gate and drain on VSS) fed by a cascoded copy of the MN2 branch. A DC sweep of a parameterised core with the array as one device of variable width (scratch runs, tt) gave a temperature slope of VA - VB between 1.3 and 2.0 mV/K at a fixed array ratio M, while M moved VA - VB by only 21 to 34 mV for each factor e of M. The crossing therefore needs M to change by a factor of more than 100 over -20 to 100 C. No sizing of 96 random draws (MN5 from 1 to 16 um wide, VB diode from 1 to 16 um, copy ratio from 0.5 to 3) crossed inside an 8-bit array range at every temperature.

The reason is that the array is the output side of the loop mirror. A step of M moves VA and VB together, because the VB copy follows MN2's current, so only about one thermal voltage of VA - VB is left for each factor e of M. That sensitivity (about 35 to 55 mV per factor e) sets the volts per LSB as 35 to 55 mV divided by the number of conducting units, and the number of units must be several hundred for the code to stay near linear. The plan's 0.5 mV per LSB would need fewer than about 100 conducting units.

### Attempt 2: pfet_01v8_lvt diode in strong inversion

A narrow, long VB diode (0.42/4 to 0.42/10) lowers the temperature slope of VA - VB to 0.2 to 0.6 mV/K, but VB rises to 1.0 to 1.7 V, above the comparator's common-mode range and VA by 0.4 V or more. No crossing was found.

### Attempt 3: VB from an nfet_01v8_lvt diode (chosen)

The plan's fallback pair, nfet_01v8 against nfet_01v8_lvt, has a threshold slope difference of about 0.2 mV/K (gm/ID tables: -1.07 against -0.86 mV/K at L = 2 um), and the VB diode's inversion level tunes the temperature slope of VA - VB between -0.17 and +0.64 mV/K. That slope fits the array's sensitivity. A scan of 140 draws kept the sizing with the least curvature: MN1 and MN5 at 16/1, MN2 at 0.5/10, VB diode 2/0.5 fed with 1.5 times MN2's current. With 264 units in MP4 and a fixed bank of 302 units, the transfer sweep gives at tt:

| figure | value | gate |
|---|---|---|
| crossing codes at -20, 27, 100 C | 94, about 131, 222 | inside 0 to 255 |
| slope | 0.935 C per LSB | 0.9375 C per LSB |
| curvature after the best line | 8.3 C | 1 C |
| volts per LSB | 0.096 to 0.099 mV | 0.5 mV |
| code rises with temperature | yes | yes |
| VA - VB change, 1.595 to 2.005 V, codes 0, 128, 255 | 0.34, 0.08, 0.68 mV | 0.25 mV |

At the other corners the 27 C crossing moves by about +120 codes (ss, fs) and -90 codes (ff, sf), because the two nfet thresholds do not move together in the kit's corner models, and VA - VB shifts by about 11 mV against 0.1 mV per LSB. The raw code clips at 255 above about 30 C at ss and fs, and at 0 below about -10 C at ff and sf. The slope ratios cannot be taken there.

No pair meets every gate after three attempts. This one is kept because it is the only one that converts over the whole range at typical. The rows that depend on volts per LSB, curvature and process spread (temp_error, supply_code_change, ripple_code_shift) stay pending. The next step is to raise the array's leverage on VA - VB, for example by feeding VB from a current that falls as M rises, which the plan has not yet been reviewed for.

## Narrow mirror fingers do not scale with width

Failure: in an early mirror array every bit was one device of width 0.42 um times its weight, and a lone W = 0.42 um device carried about 9.5 units of current instead of one (operating-point run of the core with the array at code 1, tt). The kit's narrow-width model bins give a 0.42 um device a different threshold and mobility from a wide one, so a 1-unit device and a 128-unit device of other widths do not keep a binary ratio.
Fix: every mirror device (the loop diode MP4, the copy MPB, the fixed bank and the bits) is built from the same 0.42/4 um finger, and a bit of weight 2^k is 2^k fingers, so all units sit in one bin.

## Source follower in the loop rang

Failure: the plan lifts MN2's drain with an nfet_01v8 source follower that drives the loop diode's gate. In the first cut this version settled into a second operating point with several times the designed current at tt and rang after every array step (transient of the core with a 64-code step, tt). The follower's output pole, on the gate capacitance of 264 loop fingers and the whole array, sat close to the loop's own pole.
Fix: the loop diode MP4 is a pfet_01v8_lvt connected as a plain diode on MN2's drain. Its lower threshold keeps VSG near 0.6 V, so MN2 keeps its headroom without the follower. The follower stays out until it can be given its own pole budget. This departs from the plan's core and from the specification's nfet_01v8/pfet_01v8 core devices, and stays listed in `signoff/pending`.

## Start-up stalled at zero current

Failure: core_zero (tt), started from the zero-current state at full supply, stayed at a few percent of the operating-point current. The injector pulled current into the stack node, but PG, the loop mirror's gate line, stayed near VDD, so the mirror never turned on.
Fix: a long nfet_01v8 (1/4 um) in the start-up circuit, gated by the same sense node, pulls PG down until VA rises. The run then gave a current error of 0.34 % (core_zero, tt) and 0.017 % after a 1 ms ramp (core_ramp, tt).

## Decisions followed the integrator, not the input

Failure: with the default reltol of 1e-3, the trim search of comp_trim ended at code 0 and a held staircase of -2 to +2 mV gave decisions that changed from level to level at random; an alternating input of +-0.3, +-1 and +-0.1 mV was decided wrongly in 5 of 12 cycles, though the preamplifier output split by the expected +-1.2, +-4 and +-0.4 mV (scratch transient of comparator and trim, tt, no mismatch). The StrongARM latch resolves within about 5 ns of the clock edge, and a 4 mV preamplifier output is about 0.2 % of the node swing, below the default tolerance of the time step, so each decision followed the step history of the run. The convert bench's two successive codes (51 and 48) disagreed for the same reason.
Fix: `reltol=1e-4` for every simulation, in the sign-off configuration's [spice] options. The same alternating input was then decided correctly in 12 of 12 cycles, at about twice the run time. A preamplifier with more gain would make the decision robust at the default tolerance; that is not built yet.

## The comparator bench passed without its logic

Failure: in a new checkout the compiled logic for d_cosim was missing. ngspice printed "Unable to open input file" and "mismatched XSPICE/co-simulator input counts", ran on with the logic's outputs at 0, and comp_trim's first check (SHORT low at the end of the search) held, because SHORT had never risen.
Fix: comp_trim fails on either message and requires SHORT to have risen during the search. The decks that need the logic (convert, startup, supply, ripple, sweep) fail when valid never rises. The Makefile builds the logic before any bench.


## The sweep bench read a vector by the wrong name

Failure: in the first whole sign-off run (CI on a clean clone of commit a7e19d1) the sweep command stopped at every corner with "no vector raw_value". ngspice writes a saved node as v(raw_value) in the raw file, and the script looked for the bare name.
Fix: the script reads v(raw_value), as it already read v(valid).

## core_zero set a node that no longer exists

Failure: in the first whole sign-off run (CI on a clean clone of commit a7e19d1) every core_zero run was voided by the warning "IC on non-existent node - xcore.d2". The node was the follower's output, removed with the follower.
Fix: the initial conditions name only nodes of the present core and start-up. `signoff sim ... core_zero --corner tt` then gave 9.3e-5 %.
