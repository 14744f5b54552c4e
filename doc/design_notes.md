# Design notes

This file keeps every design failure met while building canary-therm, with its cause and fix, and the record of the transfer decision. Figures name the run that made them. All of them come from the schematic.

## Transfer decision

The array sits outside the core's loop. A fixed copy of the core current I_T feeds the VA stack (MA1 on MA2, four fingers of MN1's 16/1 geometry at density a), and the steered array feeds M times I_T into MB, sixteen fingers of MN2's 0.5/10. The crossing of VA and VB is then set by MN2's threshold-referenced overdrive against a thermal voltage, and the leverage is MB's strong-inversion VGS.

`make transfer` runs two sweeps. `scripts/transfer_study.py` uses the kit's nfet_01v8 devices with ideal mirrors, so it shows in seconds whether a sizing holds at tt, ss, ff, sf and fs. `scripts/transfer_sweep.py` then runs the transistor blocks (core, array and start-up) at 33 array codes and 14 temperatures at each corner and at 1.595, 1.8 and 2.005 V. The code is linear in M, as the binary array is, and its scale is taken from the typical corner only.

### Attempt 1: the plan's study sizes

`python3 scripts/transfer_study.py --plan` (a = 0.3, MB 2/4, MN1 body on VSS) gives L of 216 to 346 mV per factor e and 0.51 to 0.63 mV per LSB at tt, but a slope of +9.4 % (ss), -6.9 % (ff), +13.7 % (sf) and -10.9 % (fs) against tt, and 5 to 7.5 C of error after trim and correction away from tt. The plan's table gave +2.0, +0.1, +5.3 and -3.4 % for these sizes. The difference is the code's scale. A process corner multiplies M at every temperature (ss by about 1.10), which is an offset in ln M but a slope error in a code that is linear in M, and the plan's figures behave like the former. MB of another geometry than MN2 also sits in another model bin.

### Attempt 2: MB from MN2's finger

`--a 0.3 --mb 0.5,10,1 --no-dnw` makes VB track MN2 at every corner: slope -0.47 % (ss) and +0.76 % (ff), 0.49 to 0.67 C after trim and correction, but still +9.8 % (sf) and -8.0 % (fs). The stack is 1.36 V and VA 1.26 V at ss and -20 C, which leaves 0.33 V for a PMOS unit and its cascode at 1.595 V.

### Attempt 3: deep n-well and a lower density (chosen)

With MN1 and MA1 in deep n-well (body on source) the stack falls by about 0.16 V. The slope's process sensitivity then passes through zero near a = 0.16 (ss -0.27 % and ff +0.49 % at a = 0.18, +1.25 % and -1.19 % at a = 0.1). The choice is a = 0.146 (14 units against MP4's 24, into four fingers), MB of sixteen 0.5/10 fingers. The study at a = 0.15 gives:

| corner | mV per LSB | slope against tt | raw at -20, 27, 100 C | error after trim and correction | VA at -20 C | loop gain |
|---|---|---|---|---|---|---|
| tt | 0.97 to 1.07 | 0 | 196.8, 163.0, 68.8 | 0.13 C | 1.037 V | 0.25 to 0.52 |
| ss | 0.94 to 1.06 | +0.24 % | 205.3, 171.9, 76.9 | 0.51 C | 1.061 V | 0.25 to 0.52 |
| ff | 1.00 to 1.08 | -0.10 % | 187.9, 154.1, 60.5 | 0.30 C | 1.012 V | 0.26 to 0.53 |
| sf | 1.00 to 1.19 | +8.69 % | 179.5, 143.3, 41.5 | 4.27 C | 0.977 V | 0.26 to 0.57 |
| fs | 0.94 to 1.06 | -8.71 % | 213.5, 182.2, 96.5 | 4.71 C | 1.096 V | 0.24 to 0.48 |

A 1 % common change of both copies moves the code by 1.4 to 1.8 LSB, so the copies must hold within about 0.3 % for half an LSB.

The transistor sweep (`python3 scripts/transfer_sweep.py`, the blocks of commit 91abc5f) reproduces it: raw 201.8, 166.6 and 67.9 at -20, 27 and 100 C at tt, 0.92 to 1.05 mV per LSB, slope +0.46 % (ss) and -0.23 % (ff), and 0.10 (tt), 0.64 (ss) and 0.35 C (ff) after the trim and the fixed correction. The crossing moves by 0.54 to 0.68 code at -20 C and by 0.03 code or less at 100 C for 1.595 to 2.005 V at tt, ss and ff. The typical crossings typed into `scripts/correction.py` come from the same sweep run before the last start-up changes, and differ from these by 0.07 code or less.

The nfet-only transfer misses two of the plan's gates after these three attempts. The slope moves by +8.6 % at sf and -8.6 % at fs against a 4 % gate, because the kit's sf and fs models move the nfet threshold by about 60 mV where ss and ff move it by about 25 mV, and the crossing depends on MN2's overdrive, which is about one threshold. The error after trim and correction at ss (0.64 C) is over the 0.5 C gate. sf and fs are not corners of the sign-off, and the best sizing is kept. Density a = 0.1 brings sf and fs to +4.5 and -5.9 % at the cost of 1.3 C at ss and ff, so the trade is recorded here and not taken. The next candidate is the plan's differentially steered array.

## Transfer of the first cut

In the first cut the array was the output side of the core's loop mirror. Its transfer sweep held the core, the mirror array and the start-up circuit at one array code and sweeps temperature from -20 to 100 C, at every array code and at tt, ss, ff, sf and fs. The gates it is held to are at least 0.5 mV per LSB, a slope within 1.4 % of typical at ss and ff, curvature within 1 C at typical after the best straight line, a code that rises with temperature, and a change of VA - VB of at most 0.25 mV for 1.595 to 2.005 V.

### First cut, attempt 1: VB from a pfet_01v8_lvt diode

This is the pair of the plan: VA from the nfet_01v8 stack node and VB from a pfet_01v8_lvt diode (gate and drain on VSS) fed by a cascoded copy of the MN2 branch. A DC sweep of a parameterised core with the array as one device of variable width (scratch runs, tt) gave a temperature slope of VA - VB between 1.3 and 2.0 mV/K at a fixed array ratio M, while M moved VA - VB by only 21 to 34 mV for each factor e of M. The crossing therefore needs M to change by a factor of more than 100 over -20 to 100 C. No sizing of 96 random draws (MN5 from 1 to 16 um wide, VB diode from 1 to 16 um, copy ratio from 0.5 to 3) crossed inside an 8-bit array range at every temperature.

The reason is that the array is the output side of the loop mirror. A step of M moves VA and VB together, because the VB copy follows MN2's current, so only about one thermal voltage of VA - VB is left for each factor e of M. That sensitivity (about 35 to 55 mV per factor e) sets the volts per LSB as 35 to 55 mV divided by the number of conducting units, and the number of units must be several hundred for the code to stay near linear. The plan's 0.5 mV per LSB would need fewer than about 100 conducting units.

### First cut, attempt 2: pfet_01v8_lvt diode in strong inversion

A narrow, long VB diode (0.42/4 to 0.42/10) lowers the temperature slope of VA - VB to 0.2 to 0.6 mV/K, but VB rises to 1.0 to 1.7 V, above the comparator's common-mode range and VA by 0.4 V or more. No crossing was found.

### First cut, attempt 3: VB from an nfet_01v8_lvt diode (chosen)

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

## Array units and headroom

Failure: with cascodes on every copy, a unit of 0.42/20 (1.4 % sigma) needs about 0.33 V to reach 98 % of its current at ss and -20 C, and there is 0.53 V from VA to 1.595 V. Short units match worse, because in this kit a wider or shorter device at one area has more gm/ID (0.84/10 gave 2.4 %, 2/4 gave 3.5 %, 60 fixed-seed samples at tt, 50 nA).
Fix: the unit is pfet_01v8 0.84/20, 1.5 % sigma, at 0.25 V of VDsat. The steering cascodes are minimum fingers in moderate inversion, and the VCASC diode (1.5/1 on I_T) leaves 0.37 V to the unit and 0.18 V to the cascode at ss, -20 C and 1.595 V (operating point of core and array).

## Steering steps kicked VA by 88 mV

Failure: in a transient of core, array and start-up (tt), every array step moved VA, by up to 88 mV on the step from 128 to 127, and VB took more than 2 us to settle. The steering gates switched break-before-make, so a unit's drain floated up, and the gates of the 0.5-um steering fingers (0.5 pF on bit 7) swung about 1 V against the shared VCASC line, which also biased the VA copy's cascode.
Fix: a fast nfet selects a side and a slow pfet parks the other, so the steering is make-before-break. The steering fingers are minimum size, VCASC has a 3.2 pF reservoir to VDD, and the VA copy's cascode has its own bias line, VCASA. VA then stays within 0.1 mV and VB settles in under 0.2 us.

## The kit gives NaN for a long narrow nfet at ss and -20 C

Failure: the core's operating point at ss and -20 C was all NaN after the follower's sink became two 0.42/20 nfets. A single nfet_01v8 of W = 0.42, L = 20 gives a NaN current there (W = 0.5 does not).
Fix: those devices are 0.5/20.

## Start-up of the follower core

The core has three ways to sit without current, and the start-up circuit went through several versions before it covered all of them at the three corners (scratch transients of core, array and start-up from zero on a 1 us ramp, and the core benches).
- The first cut's pull-up, a pfet gated by the stack, drew 97 nA at ff, 100 C and 2.005 V, where the stack leaves it 1.18 V. A diode in series cut that to 60 pA but could not start the core at ss and -20 C. The pull-up is now sourced from PG, which sits at VDD only without current, and gated by the stack; as pfet_01v8_lvt it draws 0.7 nA at ff, 100 C and 2.005 V.
- A kick on PG could not win against the follower, and the follower's sink, a copy of I_T, is off at zero current. The kick now pulls X, the follower's gate, down.
- An unlimited follower lifted PG after the start-up overshoot faster than its sink could bring it down, and the core fell back to zero current at ff and 100 C in a relaxation cycle. A sink that did not scale with I_T fixed that, but it kept PG a VGS below VDD at zero current, which blinded the sensor on a 1 ms ramp at ss and -20 C and added two equilibria to the return map at ff_hot. The follower now draws its current through a pfet on PG (about 4 I_T) in parallel with three long pfets held on (0.1 to 0.3 uA), and the sink is two MN5 fingers.
- With a PG kick the operating point at ss and -20 C landed on a DC state with SENSE at 0.86 V, because the sensor's supply is PG. The PG kick is gone, and a pfet from VDD, driven through an inverter from SENSE, injects into the stack, because an nfet injector's source rose with the stack into weak inversion.
The core then starts within 3 to 8 us at tt, ss and -20 C and ff and 100 C at both supply ends, and settles within about 40 us at ff and 100 C. The start-up draws under 1 nA at the operating point.

## The ramp bench started with a charged VA

Failure: core_ramp at ss_cold missed by 99.99 %. Its transient used uic, and the nodeset left for the reference operating point started VA at 0.54 V, which held the sensor half on through the ramp.
Fix: the ramp starts with every core node at zero, as a power-up does.

## Drivers with 100 ps edges stopped the transient

Failure: the convert bench at tt stopped with "Timestep too small" on the output of a kit inverter driving the array, once the bridges drove single kit inverters with 100 ps edges.
Fix: the bridges' edges are 1 ns; the kit inverters make the real edges.

## Comparator decisions followed the step size

Failure: with a fast latch, ngspice's trapezoidal steps were longer than the regeneration, so the growing difference changed sign from step to step; a 152 mV latch input was decided wrongly at tt, and 8 of 10 staircase cycles at ff_hot and 2.005 V. `method=gear` and `reltol=1e-4` each hid it.
Fix: a slower internal clock edge and slower regeneration (long tail, L = 1 cross-coupled pairs).

## A floating tail rang at the reset edge

Failure: the latch's tail, with no DC path in reset, rang to 2 to 4 V at the reset edge (trapezoidal ringing).
Fix: the tail precharges to VDD, with 2 fF of wire load.

## The comparator recovered slowly from large inputs

Failure: with a preamplifier gain of about 120 and a 50 fF kick filter, a 0.1 mV input after +-20 mV was decided wrongly at ss_cold and tt.
Fix: no filter, smaller loads and a cross-coupled ratio of 0.65, for a gain of 64 to 81 and recovery within the half cycle.

## The logic did not load in a hand run

Failure: a hand run of the logic bench reported raw_error 255 and valid 0, because ngspice expands $ROOT in an include but not inside the d_cosim model's sim_args.
Fix: every command bench writes a copy of the wrapper with the path filled in.

## The correction as a module warned in synthesis

Failure: with the correction table as a separate module, `make synth` printed an ABC warning that the network is combinational.
Fix: the table is a package function.

## The comparator bench was most of the run time

Failure: comp_trim cost 44 to 63 CPU-s a sample, and its row runs 30 samples; 19 of the search deck's 32 us were the logic's settle phase, and the 64 trim units were a third of the devices.
Fix: the bench runs the same logic built with two settle cycles (its inputs are static and it has no core), and each trim bit is one device of its unit fingers. A sample costs about 14 CPU-s (`signoff sim signoff/canary_therm.toml comp_trim --corner tt --samples 0`).

## Narrow mirror fingers do not scale with width

Failure: in an early mirror array every bit was one device of width 0.42 um times its weight, and a lone W = 0.42 um device carried about 9.5 units of current instead of one (operating-point run of the core with the array at code 1, tt). The kit's narrow-width model bins give a 0.42 um device a different threshold and mobility from a wide one, so a 1-unit device and a 128-unit device of other widths do not keep a binary ratio.
Fix: every mirror device (the loop diode MP4, the copy MPB, the fixed bank and the bits) is built from the same 0.42/4 um finger, and a bit of weight 2^k is 2^k fingers, so all units sit in one bin.

## Source follower in the loop rang

Failure: the plan lifts MN2's drain with an nfet_01v8 source follower that drives the loop diode's gate. In the first cut this version settled into a second operating point with several times the designed current at tt and rang after every array step (transient of the core with a 64-code step, tt). The follower's output pole, on the gate capacitance of 264 loop fingers and the whole array, sat close to the loop's own pole.
Fix, first cut: the loop diode MP4 became a pfet_01v8_lvt plain diode, a departure from the specification's devices.
Fix, present core: the follower is back and every core device is nfet_01v8 or pfet_01v8. The array is outside the loop and never switches on the mirror line, the node X carries a 3.2 pF MIM capacitor to VDD as the loop's dominant pole, and the follower's pull-up is limited (see the start-up notes below). A code step of 255 to 0 moves VA by less than 0.1 mV (scratch transient of core, array and start-up, tt).

## Start-up stalled at zero current

Failure: core_zero (tt), started from the zero-current state at full supply, stayed at a few percent of the operating-point current. The injector pulled current into the stack node, but PG, the loop mirror's gate line, stayed near VDD, so the mirror never turned on.
Fix: a long nfet_01v8 (1/4 um) in the start-up circuit, gated by the same sense node, pulls PG down until VA rises. The run then gave a current error of 0.34 % (core_zero, tt) and 0.017 % after a 1 ms ramp (core_ramp, tt).

## Decisions followed the integrator, not the input

Failure: with the default reltol of 1e-3, the trim search of comp_trim ended at code 0 and a held staircase of -2 to +2 mV gave decisions that changed from level to level at random; an alternating input of +-0.3, +-1 and +-0.1 mV was decided wrongly in 5 of 12 cycles, though the preamplifier output split by the expected +-1.2, +-4 and +-0.4 mV (scratch transient of comparator and trim, tt, no mismatch). The StrongARM latch resolves within about 5 ns of the clock edge, and a 4 mV preamplifier output is about 0.2 % of the node swing, below the default tolerance of the time step, so each decision followed the step history of the run. The convert bench's two successive codes (51 and 48) disagreed for the same reason.
Fix, first cut: `reltol=1e-4` for every simulation, in the sign-off configuration's [spice] options. The same alternating input was then decided correctly in 12 of 12 cycles, at about twice the run time.
Fix, present comparator: a two-stage nfet-input preamplifier with a gain of 64 to 81 (noise bench at the three corners), so the latch sees tens of millivolts, and `reltol=1e-4` is gone from the configuration. The staircase bench (`comp_staircase`) decides +-0.1 to +-1 mV right in every cycle at tt, ss_cold and ff_hot at the default tolerance. That held until trim bit 5 became one merged device; see "Trim code 32 moved off zero at ss and ff" below.

## The comparator bench passed without its logic

Failure: in a new checkout the compiled logic for d_cosim was missing. ngspice printed "Unable to open input file" and "mismatched XSPICE/co-simulator input counts", ran on with the logic's outputs at 0, and comp_trim's first check (SHORT low at the end of the search) held, because SHORT had never risen.
Fix: comp_trim fails on either message and requires SHORT to have risen during the search. The decks that need the logic (convert, startup, supply, ripple, sweep) fail when valid never rises. The Makefile builds the logic before any bench.


## The sweep bench read a vector by the wrong name

Failure: in the first whole sign-off run (CI on a clean clone of commit a7e19d1) the sweep command stopped at every corner with "no vector raw_value". ngspice writes a saved node as v(raw_value) in the raw file, and the script looked for the bare name.
Fix: the script reads v(raw_value), as it already read v(valid).

## core_zero set a node that no longer exists

Failure: in the first whole sign-off run (CI on a clean clone of commit a7e19d1) every core_zero run was voided by the warning "IC on non-existent node - xcore.d2". The node was the follower's output, removed with the follower.
Fix: the initial conditions name only nodes of the present core and start-up. `signoff sim ... core_zero --corner tt` then gave 9.3e-5 %.

## Parallel runs shared a .spiceinit

Failure: the settling check ran its steps as parallel ngspice processes in one folder, and rewriting `.spiceinit` while another run was starting lost `ng_nomodcheck`; the kit's BSIM4 parameter check then aborted the step from 127 to 128.
Fix: one folder for every run. `make settling` then gives 5 to 72 ns to half an LSB for every step at ss, -20 C and 1.62 V, against the 495 ns half clock. The loop rings with a period of about 2 us after a step, so VA - VB still moves 0.32 mV at 495 ns after the step from 127 to 128, inside the 0.70 mV band.

## The return map took a third of the sign-off run

Failure: the first whole sign-off run of this revision took 102 CPU-minutes (6029 s user, 17 minutes on 8 cores), and the return map alone took 640 CPU-s a corner, because it swept the mirror line in 1 mV steps at three codes.
Fix: 5 mV steps give the same loop gain (0.3268 at tt) in 143 CPU-s. Each transient now ends just after its last read, and the ripple starts with the ninth conversion instead of one conversion later.

## The array search ran the wrong way

Failure: the first whole-converter run of this revision (convert, tt, with the first cut's comparator) gave raw 0 and code 127, because the logic kept a trial bit when the comparator output was low, and the comparator's output is high when VA is above VB, that is when the code is still below the crossing.
Fix: the logic's KEEP_LEVEL is 1. The same run then gave raw 167 and code 49, and with the present comparator raw 166 and code 50.

## The sweep stopped on a raw code of 210.9999999998

Failure: in the first whole sign-off run of this revision the sweep stopped at ss_cold with "raw codes must be whole numbers", because ngspice wrote the raw code's reader output at -20 C as 210.9999999998.
Fix: the sweep rounds each raw code and fails only when it lies more than 0.01 from a whole code. The sweep at ss_cold then gave 0.94 C (`signoff sim signoff/canary_therm.toml sweep --corner ss_cold`).

## Trim code 32 moved off zero at ss and ff

Failure: the first run of `scripts/crossings.py` found comp_staircase deciding 6 of its levels wrong at every condition, and `signoff sim` found the same at ss_cold and ff_hot. trim_step put code 32 at +0.23 mV (ss, -20 C) and -0.22 mV (ff, 100 C) from zero, against -0.014 mV at tt. Bit 5 had become one nfet of 32 fingers to save run time, and in the kit's models a device of many narrow fingers does not carry the current of as many separate units, by a ratio that moves with the corner (0.78 of 32 separate units at tt, 0.74 at ss and -20 C, 0.79 at ff and 100 C, scratch operating points of the kit devices alone). Bit 5 then no longer balanced bits 0 to 4 and the centre unit.
Fix: bit 5 is built of the same devices as bits 0 to 4 and one more unit. `make crossings` then gives no staircase error at any condition and puts code 32 within -0.013 to -0.016 mV of zero. In the converter the power-up search had absorbed the offset, so no row moved. The case is kept as the project's own row, comparator_staircase, which holds the staircase bench to no wrong decision at every corner.

## Power-on with en already high

Case 1 of the project's second review: on silicon en can rise with the supply, so the registers would never see a reset while powered. The IP has no power-on reset of its own, and the integration requirement in the README asks for en to be held low while VDD rises, which a CPU register cleared by the die's own power-on reset does. A detector in the IP would add a second threshold that must track 1.62 V over the corners and draw current from the shared supply, for a case that the die's reset already covers.
The `power_on` bench shows what the IP does without that reset (`signoff sim signoff/canary_therm.toml power_on --corner tt`, schematic). With the supply up and en high from the start, the logic in Icarus never leaves its unknown state, which d_cosim hands over as low, so valid is still low at 44 us, where a reset logic has given its first code at 39.5 us. After en falls and rises the first code comes 39.5 us later. On silicon the registers start at arbitrary values, so the logic could show a stale code with valid high, or stop in a search whose trial bit is zero, until en falls.

## The trim residual after the two searches

`make trim_step_off` converts at eight temperatures an eighth of an LSB apart near 27 C, with the trim as searched and forced one step up and one step down (a bench-side wrapper moves the trim after the search). At tt the mean of the two codes moves by +0.375 LSB on average for either step, and by a whole LSB at one of the eight temperatures (schematic). The straight and swapped searches cancel the residual offset in their sum, but raw rounds an odd sum up, and a residual of d LSB makes the sum odd over a fraction 2|d| of the temperatures, so the mean code rises by |d|. A trim step is about half an LSB, which bounds the change at 0.5 LSB.

## The ripple met every decision at one phase

Case 3 of the project's second review: a 10 MHz ripple on a 1 MHz clock meets every decision at the same phase, so eight conversions under ripple repeat one case. The ripple bench now steps the ripple's phase by an eighth of its period from one conversion to the next and prints the largest single-phase shift beside the mean. Before the change the figure was 0, 1 and 1 LSB at tt, ss_cold and ff_hot (one phase). Stepped, it is 0.375 LSB at each corner, and the largest single-phase shift is 1 LSB at each (`signoff sim signoff/canary_therm.toml ripple --corner C`, schematic, with the kit decoupling cells). With the MOS decoupling of the next note the tt run gives the same sixteen codes, and the whole run on a clean clone of commit 3ce997d gives 0.375, 0.5 and 0.5 LSB, with a largest single-phase shift of 1 LSB at each corner.

## Mismatch of the array and the core

`make mismatch` runs the core, the steered array and the outputs at tt and 1.8 V over ten fixed-seed samples, each array unit split into its own instance so that it draws its own mismatch, and finds the raw code at eight temperatures with an ideal comparator. After the one-point trim and the fixed correction the largest error is 1.875 C (seed 4, at 100 C), against 0.94 C without mismatch. The array's own part, its integral nonlinearity at each crossing less that at the 27 C code, is at most 0.38 C over the ten samples, with a unit current sigma of 1.25 to 1.45 % at 27 C (schematic).
The plan budgets 0.4 C for the array at 3 sigma. From the measured unit sigma, 3 sigma is about 0.43 LSB at the -20 C crossing and 0.59 LSB at the 100 C crossing (variance estimate, not printed by the script). The raw code moves 1.5 C a code near -20 C and 0.55 C a code near 100 C, so that is about 0.66 C and 0.32 C. Meeting 0.4 C at -20 C needs a unit sigma near 0.85 %, about 2.7 times the unit's gate area at its present density. pfet_01v8 is modelled only up to L = 20 um, wider units at the same current gain less because their gm/ID rises, and 2.7 times the array's units in parallel at the same density would take the supply current to about 58 uA against 60. A unit of two 0.84/20 devices in series was tried instead. In a scratch study (tt, 50 nA, 60 fixed-seed pairs) its current sigma is 0.69 % against 1.54 % for the single unit, enough for about 0.33 C at 3 sigma, and at ss and -20 C it reaches 98 % of its current at 0.24 V against 0.21 V. With every mirror device on PG built that way (MP3, MP4, the VA copy, the fixed bank and the bits, so that the copies keep their gain), `scripts/headroom.py` at ss, -20 C and 1.595 V gives MN2 the same 0.138 V, its cascode 0.183 V instead of 0.285 V, and the units' upper devices only 0.068 to 0.094 V above VDsat, with the lower devices taking about 0.07 V in triode (scratch copy of the blocks, schematic). At code 255, where VB is 1.10 V, the 0.495 V from VDD to VB cannot hold a stacked unit and its steering cascode with 0.1 V of margin each, which design review finding 3 asks for. A third way moved the copies' cascode biases down to give the stacked units more room (VCASC diode 0.7/1 and VCASA diode 1.0/1 instead of 1.5/1, same scratch copy and script): the units then keep 0.10 to 0.14 V at every code, but the VA copy and its cascode share 0.20 V between them (0.103 and 0.098 V), and the VB-side steering cascodes fall to 0.03 V at code 255, from 0.07 V. None of the three ways meets both the mismatch budget and the headroom gate, so the units are not resized in this revision and the item stays open. A lower VB at the top code, from a wider MB and a matching change of the transfer, is the next candidate.
The larger part is the core's. A mismatch of the ratio between the VA copy and the array moves the crossing in M, and because the code is linear in M = 27 + code, the one-point trim leaves it as a slope error of about the shift over 193 codes. Seed 4 moves the 27 C code by -5, about 2.6 %, which gives the 1.88 C at 100 C. The plan's accuracy budget has no line for it.

## Supply edges rang on the die

Failure: the ripple bench took about 620 CPU-s a corner and convert about 65 CPU-s at tt. The 10 ohm and 1 nH supply feed against the 0.46 pF of the eight kit decoupling cells forms a resonance near 7 GHz with a Q near 5 (estimate), and every supply and clock edge makes ngspice follow it in picosecond steps. In scratch runs of 40 us of the whole converter at tt under ripple (a copy of the power_on deck with the ripple added, schematic), 20 pF from VDD to VSS cut the CPU time from 130 s to 79 s, and the same run without ripple took 36 s.
Fix: one nfet_01v8 MOS capacitor of 470/5 um (about 18 pF of gate) replaces the cells in the top, so sqrt(L/C) is about 7 ohm, under the feed's 10 ohm. The ripple bench then takes 370 CPU-s at tt and gives the same sixteen codes, and convert takes 29 CPU-s and gives the same codes and 33.7 uA (`signoff sim`, tt, schematic). The supply's RC corner stays near 0.2 ns, so the ripple that reaches the die is not filtered.

## The sweep waited for a settled core

The sweep starts every temperature from its operating point, but the logic still spent its 16 settle cycles before the trim search, a third of each run. The sweep now simulates the logic built with two settle cycles, as comp_trim does. At tt it gives the same eight raw codes in 210 CPU-s instead of about 330 (`signoff sim signoff/canary_therm.toml sweep --corner tt`, schematic).

## The start-up bench timed the ramp on the die

Failure: after the MOS decoupling went in, the first clean-clone run of `.ci/run` gave first_code_time as 16.0 us at ss_cold against 38.5 us at the other corners, with valid at the same 39.5 us. The bench timed the ramp where VDD reaches 1.62 V on the die. At ss_cold the ramp ends at exactly 1.62 V, and the die settles 0.4 mV lower, the current's drop across the 10 ohm feed, so the crossing came from a later glitch at 23.5 us. Before, the feed's ringing had carried the die over 1.62 V at the end of the ramp.
Fix: the bench times the ramp at the source side of the feed, where it reaches 1.62 V at 1 us at ss_cold. `signoff sim signoff/canary_therm.toml startup --corner ss_cold` then gives 38.5 us.

## The mismatch seed did not repeat

Failure: in the first scratch runs of the mismatch script, `set rndseed=1` sent before the deck was read gave different draws for the same seed, so a sample could not be repeated. At the default tolerance one operating point at 100 C also stopped 0.32 mV from the others (VA 0.651335 against 0.651013 V), about half an LSB.
Fix: each sample sends `setseed N` before it reads the deck, which repeats the same per-instance draws for the same seed and gives new ones for another (scratch check of two seeds), and the mismatch deck sets `reltol=1e-6` for its operating points. `make mismatch` then gave the same figures in two runs.

## The trim-step run read one code

Failure: the first run of `scripts/trim_step_off.py` at tt stopped with "only 1 code(s) in the run". It sampled the codes after each change of the raw bus while valid was high, and the second code equalled the first, so the bus never changed.
Fix: the script samples the raw code 0.5 and 16.5 us after valid first rises, as the convert bench does.

## The power-on bench looked too early

Failure: the first `power_on` run read valid at 29 us, before a reset logic would have given its first code at 39.5 us, so a low valid there proved nothing.
Fix: en now drops only at 45 us, and the bench reads valid, SHORT and the code bits at 44 us.

## Layout of the core and the array

The core and the mirror array are drawn by `layout/core_array.py` (gdstk), built by `make layout`, which also extracts each block with its parallel fingers merged (`layout/extract.py`). Every 0.84/20 unit is one finger on its own diffusion island of two, whose middle strip is the shared VDD source.

The array's 282 units fill 24 rows of 12 in a point-symmetric plan, with a dummy finger at both ends of every row and a dummy row above and below. Bit 0 and one unit of the fixed bank take the pair of places nearest the centre, and the other pairs are dealt out along a serpentine through the lower half by a smooth weighted round robin, so bits 6 and 7 reach every row. Every bit's centroid lies on the centre, bit 0's one unit lies 10.5 um and 3.6 um from it, and the fixed bank's centroid 0.39 um (`make layout`, commit 4599ef1). Each pair of rows shares a channel of nine met2 tracks, one for each drain net, which ends on a column of met3 for each net at the right, and those columns run down to the steering pairs and drivers under the matrix. The steering pairs of a bit share one diffusion in the order VB, S, DUMP, S, with the VB-side gates joined above it and the DUMP-side gates below.

In the core, MP3, MP4 and MPA fill one common-centroid pfet matrix of 16 rows of four with dummies all round, MA2 and MN5 sit in the middle of the 16/1 row with the copies around them, MA1 and MN1 sit in one deep n-well split into p-wells in the order MA1 MA1 | MN1 | MA1 MA1, and MB and MN2 share the centre of the 0.5/10 matrix, which MD's fingers fill around them. VA and VB leave on adjacent tracks of one length. Every group's centroid lies on its common one, but MD's, 0.5 um away (same run).

With MN2 and MB of three in series of three 0.5/10 fingers, the 0.5/10 matrix holds 21 rows of nine fingers. MN2's nine fingers sit at the centre in a Latin square, so that each series level has one finger in each of the three middle rows and columns. MB's 48 groups are placed as three-finger chains whose strips join, point-symmetric about MN2, and MD fills the two outer rows at the top and the bottom, with a dummy in each corner. The inner nets N2A, N2B, NBA and NBB run from their fingers to met2 columns inside the matrix and join on one met3 line along a tap strip, so none of them reaches the channel. Every level of MN2 and MB and MD's fingers have their centroid on the common one, and the core grew to 176.53 by 113.17 um (`make layout`, commit c7a9a7f). The `matrix` routine used to leave two joined strips without a riser, which holds only while their net goes nowhere else, so a joined node whose net continues now gets one stub.

With MN2's cascode gated from the stack (commit 6f4f41d), MNC is drawn as two 16/1 fingers in a fifth isolated p-well at the right end of the well row, whose body is tied to D2, and XMBS, XMBD, XMBN and XMNB left the drawing with the nets VBN and BD. The 16/1 row was reordered so that MFS stays on its centroid without XMBS, and the core shrank to 169.03 by 106.25 um (`make layout`).

## Every drawn finger was a device

Failure: with the array extracted by Magic as signoff extracts it, each finger is a transistor, 469 in the array alone, and convert took 125 s at tt, the time of `signoff sim signoff/canary_therm.toml convert --corner tt` with the extraction, against 29 CPU-s on the schematic. With the core as well, CI would have gone far past its budget.
Fix: `layout/extract.py` extracts each block in Magic with capacitance only and merges parallel devices into one instance with a multiplier, which leaves 60 devices in the array and 31 in the core, and both configurations simulate that netlist (`extracted`). The same command then takes 40 s with both blocks extracted and gives the same codes (166, 166). A merged instance shares one mismatch draw, so mismatch runs keep the schematic's separate units (`make mismatch`); no CI row samples mismatch of the core or the array.

## The array's dummies did not drop out of LVS

Failure: the first LVS of the array found 43 pfets in the layout and 42 in the schematic. The dummy fingers share the rows' poly, so their gates are on PG, and netgen keeps a device whose gate is not on its shorted drain and source.
Fix: the schematic lists the 82 dummy fingers as one device on PG and VDD, which is what the silicon has. Their gate capacitance loads PG in the extracted netlist.

## DRC of the first drawings

The first drawings failed on these rules, each fixed in the script:
- met1.5 on the wide steering fingers, where a column of mcons ended 0.035 um inside the diffusion's edge; mcons now start 0.06 um inside.
- capm.8, twice: the via2s that tie a MIM's bottom plate to VDD sat under the cap. They now sit on a met3 tab outside it, and the core's caps moved 0.7 um inward.
- nsdm.1 and psdm.1 in the core, where islands 0.3 um apart left 0.05 um slivers of implant; the implant now fills the gaps.
- li.3 and m1.2 in the core, where the tap strips stopped 0.08 um short of the ring's upright taps; they now run into them.
- m2.2 in the core, where two STACK risers were 0.39 um apart; risers of one net now coincide or keep the spacing.

LVS of the core first found MNB four times too wide, because a row's width was applied to every unit in it, and VBN in two pieces, because a poly joint between the gate bars of MNC and MNB reached neither. Units now carry their own width, and bars are joined only at equal height.

## The VA copy's cascode fingers

The schematic's 14 fingers of 0.42/0.15 are drawn as 7 of 0.84/0.15. In scratch runs at tt, at ss and -20 C and at ff and 100 C with I_T from 0.5 to 2 uA, one finger of 5.88 um lifted AS by 46 to 56 mV and moved MPA's current by up to 0.24 % at ss, against at most 0.03 % for the 0.84 fingers. `spice/core.sp` now has nf=7.

## Multi-finger devices against single fingers

With the layout extracted, temp_error at ss_cold rose from 0.94 C to 2.19 C (0 C reads 2.19 C low), inside the row's 3.0 C but over its 2.0 C stretch, and the raw codes at ss_cold fell by 6 to 7 codes at every temperature and rose by 6 at ff_hot, while tt stayed within one code (sweep bench, `signoff sim ... --schematic` against the extracted run of the whole `signoff run`).

Cause: the schematic draws each bit as one pfet_01v8 with nf fingers, and the kit's models in ngspice do not give such a device the current of the same number of single fingers. In a scratch run at VSG 1.25 V and VSD 0.8 V at 27 C, one 107.52/20 device with nf=128 carries 1.000, 1.015 and 0.986 times the current of 128 single 0.84/20 fingers at tt, ss and ff. The drawn units are single fingers, and the merged extraction keeps them so (w=0.84 with a multiplier). The array alone shows the same: its largest bit error is 3.75 % at ss_cold and 1.92 % at ff_hot on the schematic, and 0.16 % and 0.05 % extracted (array_steps).

The extracted transfer is the one that silicon follows, so the rows now judge it. The fixed correction still comes from the schematic's typical transfer, which moved by at most one code. The transfer study, the mismatch run and the other runs outside CI use the schematic, so their figures at ss, ff, sf and fs carry this error; transfer_sf_fs in the pending list may be partly this error, which was not checked.

## The model's fit

The real-number model (`model/canary_therm_model.sv`) takes its parameters from block simulations at the sweep's corner: VA, and VB at 17 array codes, of the core, array and start-up at each of the eight temperatures, and the comparator's input crossing at trim codes 31 to 33 (`benches/sweep.py`, `model/fit.py`).

Failure: the first form held VA, and VB's threshold and square-law slope, as quadratics in temperature with VB = VT + S sqrt(M). The fit left 2.4 mV in VA and 1.9 mV in VB, about two LSB, and the model's raw codes at tt were up to two codes off the transistors' (scratch run on the extracted blocks of the CI run of commit 3729825). Quadratics in temperature times 1, sqrt(M), M and ln(M) still left 0.59 mV.
Fix: each temperature keeps its own VA and its own VB curve, VB = VT + A ln(exp(k sqrt(M)) - 1) + R M, the EKV interpolation from weak to strong inversion with a mobility term, and the model interpolates between the temperatures with a cubic through the four nearest. The largest VB residual is 0.09 to 0.10 mV at tt, ss and ff, and model_agreement gives 1, 0 and 0 LSB at tt, ss_cold and ff_hot (`signoff sim signoff/canary_therm.toml sweep` on the blocks of commit 5385759, model against extracted), and 1, 1 and 0 LSB in the clean-clone run of commit 4599ef1.

## sf and fs on the drawn units

The schematic's multi-finger devices carry a ratio error at ss and ff, so transfer_sf_fs was checked again on the extracted core and array with single-finger units. `python3 scripts/model_records.py transfer --corner sf --corner fs` (model fitted from the extracted blocks at 1.8 V) gives raw codes 197, 159 and 51 at -20, 27 and 100 C at sf and 206, 173 and 82 at fs, against 202, 166 and 67 at tt. That is a slope of +8.1 % and -8.1 % against tt, and 4.69 C and 4.62 C of largest error inside the code range after the trim and the fixed correction, as on the schematic (+8.6 %, -8.6 %, 4.27 C, 4.71 C). The skewed corners' error is the design's own, and the item stays open.

## The logic bench read figures from both streams

Failure: signoff reads `name = number` lines from both output streams of a command, so passing vvp's `failures = N` on unchanged would have shown a figure even for a run that the script rejects.
Fix: `benches/sar.py` passes vvp's lines on with a `vvp:` prefix and prints the figure itself only after the run checks out. Icarus also warned about a `real` declared with a value inside a `foreach` of an `initial` block ("Static variable initialization requires explicit lifetime"); the variable is now declared at module level.

## The flow's timing accepted missing constraints

Failure: the first timing script of `flow/run_flow.py` printed a finite slack for an SDC with delays missing on some ports, and a wrong clock port gave only a warning and an infinite slack.
Fix: `flow/corner_timing.tcl` stops when any port or register is left untimed, and the report parser rejects an infinite slack. The flow runs at 35 % utilisation on two threads, which cost 221 CPU-s against 241 and 268 CPU-s at 25 and 45 % (the router needed five rounds instead of four) and 240 CPU-s on one thread. The worst slack at both corners is a hold or removal check (0.48 ns slow, 0.11 ns fast); setup is bound only by en's 10 ns limit to the clear pins.

## Headroom of MN2's cascode bias and the steering cascodes

Failure: `make headroom` at ss, -20 C and 1.595 V left XMBN, the pfet that feeds MN2's cascode bias diode, 0.068 V above VDsat, and at code 255, where VB is highest, the VB-side steering cascodes of bits 0 and 1 0.092 and 0.099 V (the drawn array's wider fingers had already lifted bits 2 to 7 over 0.1 V), against the 0.1 V of design review finding 3. The script also listed the array's new dummy fingers, whose drain and source are both on VDD; it now skips them.
Attempts, each with `scripts/headroom.py` on a scratch copy of the blocks (schematic):
- XMBD and XMBN at 32/4 gave XMBN 0.087 V, and at 64/4 0.100 V, with the cascodes unchanged.
- The copies' cascode diode XMCD at 1.2/1 instead of 1.5/1 lowered VCASC, which gave the units more room and the cascodes less (XSB0 0.083 V). At 2.0/1 the cascodes passed and at 2.5/1 the units fell to 0.091 V.
- XMBD and XMBN at 32/2 gave XMBN 0.103 V, and with XMCD at 2.0/1 every device kept at least 0.100 V, at 1.8/1 XSB0 0.0997 V.
Fix: XMBD and XMBN at 32/2 (drawn as two 16/2 fingers each) and XMCD at 1.9/1. `make headroom` then finds every checked device at least 0.102 V above VDsat at the three codes (XSB0 at code 255), and MN2 0.143 V.

## The crossing against the supply

The plan budgets 0.5 LSB for the crossing's move over 1.595 to 2.005 V. Scratch operating points of the schematic core of commit e70cd41 with the extracted array and start-up at -20 C, with the array at the code nearest the crossing, give a change of VA - VB of -0.84 mV (ss), -0.67 mV (ff) and -0.73 mV (tt) over that range, about 0.7 to 0.8 code. VB moves 0.95 to 1.16 mV and VA 0.28 to 0.31 mV: the core's current rises about 0.45 % over the range, and the strong-inversion VB diode turns that into about four times the volts of the weak-inversion stack.
Attempts (same runs):
- A cascode on MP3 from VCASA, as the VA copy has, gave -0.71, -0.57 and -0.63 mV (ss, ff, tt), the best of the three.
- MN2's cascode bias mirror at 32/8 instead of 16/4 gave -0.89, -0.73 and -0.79 mV.
- The start-up's injector cut off the stack gave -0.83, -0.67 and -0.74 mV, so the start-up is not the source.
On the core of commit 4599ef1 the same runs give -0.88 (ss), -0.69 (ff) and -0.76 mV (tt). None meets 0.5 LSB, and the supply row (1 LSB on the whole converter) holds, so the item stays open with its best figure. The source of the core's 0.45 % is not yet found. On the blocks of commit 4599ef1 (same scratch runs, ss, -20 C) the nodes that do not follow the supply are VBN and MN2's drain, which rise 41 and 37 mV over the 0.41 V, and the VA copy's cascode node AS, which falls 37 mV behind it as the short cascode's threshold drops with its VSD; X rises 3 mV more than the supply. Lengthening the follower's supply pfet XMFL (16/4 instead of 4/1) starved the follower and made the change ten times larger, so it was not pursued.

## Mismatch of the core

`make mismatch` on the blocks of commit 4599ef1 (ten fixed seeds at tt, each array unit its own draw, ideal comparator, schematic) gives a worst error of 2.19 C (seed 6, at 0 C) after the one-point trim and the fixed correction, against 1.875 C on the blocks of commit 3ce997d, with the array's own part at most 0.43 C. Seed 4 moves every raw code by 5 to 6 codes, a ratio error that the one-point trim leaves as a slope error.
Attempt: the VA stack and its copy at twice the area with the density kept (MA1 and MA2 at eight 16/1 fingers, the copy at 28 units with its cascode at 14 fingers) gave the same worst error of 2.19 C over the same seeds (seed 1, at 0 C), and seed 4 still moved by 5 to 6 codes. The draw that dominates therefore lies in MB, MN2, the stack MN1 and MN5, or the loop mirror, not in the VA stack and copy. The plan's accuracy budget has no line for the core, and temp_error's 3.0 C holds, so the item stays open with this figure until the dominant device is found.

## The core alone fell to zero current

Failure: the first core_supply bench took an operating point of the core alone with a nodeset and then altered the supply. At ff_hot the extracted core's operating point landed in the zero-current state (1.4 nA, VA 9 mV), so the bench printed 6267 mV/V. A DC sweep from that point stayed there.
Fix: the bench starts every node near the conducting state with an initial condition and ramps the supply over 100 us in a transient, which the loop follows; it gives 0.72, 1.26 and 1.54 mV/V at tt, ss_cold and ff_hot (clean-clone run of commit 4599ef1, extracted).

## The array's bench lost its results between operating points

Failure: the first array_steps deck kept each bit's current in a vector, but every `op` opens a new plot, so the next line found no vector, and indexed assignment to a vector is refused.
Fix: each result is carried in a variable (`set`) and the errors are composed into one vector at the end.

## The VCASC label sat on the guard ring

Failure: when the p-tap ring went round the array, the VCASC label at x = -3 um sat on the ring's metal, so LVS found VSS and VCASC shorted through the substrate. The merged extraction alone did not show it, because Magic named the ring after one of its two labels.
Fix: the label moved onto the VCASC line inside the ring, and LVS matches.

## The core's bias pfets broke the channel order

Failure: XMBD and XMBN drawn as single 32 um fingers made the pfet group twice as tall, and no order of the core's channel tracks kept every riser from below under every riser from above ("no track order for PG, PGS, STACK").
Fix: each is drawn as two 16/2 fingers of the old height, which netgen merges to the schematic's 32/2.

## The first primitives' gate contacts

Failure: the primitives' first test cell failed li.5 where a one-finger gate bar was only 0.27 um long, so li enclosed the licon by 0.05 um, and a 1.0 um bar with three licons by 0.075 um. A 40 um pfet also broke the latch-up rule (LU.3) with its n tap at one end only.
Fix: a gate bar is at least 0.4 um long and its licons start 0.08 um inside, and every pfet row of the blocks has an n tap along it.

## The crossing against the supply in output LSB

`make supply_move` finds the crossing at -20, 27 and 100 C at 1.62 and 1.98 V on op-points of the merged extraction of the core and array with the schematic start-up, reads it to a hundredth of a code between the two codes either side, and turns the move into output LSB through the fixed correction's local slope where the part reads. On the blocks of commit 1449d81 it gave -0.72 (tt), -0.85 (ss) and -0.63 (ff) raw code at -20 C, 1.20, 1.41 and 1.05 output LSB through that revision's correction (1.57 C a raw code there), and at most 0.01 raw code at 100 C.

The paths were taken apart on scratch copies of the schematic core of commit 1449d81 with the extracted array (tt, -20 C), one path at a time replaced by an ideal element:

| change | move at -20 C |
|---|---|
| none | -0.72 raw code |
| the stack fed by an exact copy of MP4's current, so MP3's drain no longer matters | -0.54 |
| MN2's cascode bias VBN from an ideal source | -0.48 |
| both | -0.33 |
| both, and the copies' cascode biases VCASC and VCASA ideal | -0.31 |

VBN rose 34 mV over the range, because XMBN's drain sits at its knee at 1.62 V and XMBS's drain follows the supply. What remains comes from the copies' short cascodes (L = 0.15), whose threshold drops as their VSD grows with the supply. AS and the units' sources rise by about 39 mV, so MPA's current rises 0.10 % and the array's 0.17 % against I_T, and the strong-inversion VB turns the array's share into about three times the volts of VA's.

`make headroom` now prints the room for MP3's drain at ss, -20 C and 1.595 V: 0.396 V from VDD to the stack, against 0.296 V for MP3 and 0.156 V for a cascode like the VA copy's, 0.452 V in all.

Attempts of this revision (scratch copies of the schematic core with the extracted array, `scripts/supply_move.py --core`):
- MN2's cascode with its gate on the stack, in its own p-well as MN1's twin (32/1), and the VBN branch removed: -0.50, -0.63 and -0.39 raw code with the single MN2, and 0.72, 0.93 and 0.55 output LSB on the schematic core with MN2 of nine fingers (the correction of this revision). MN2's drain then sits about one weak-inversion VGS below the stack, near S1, which the supply does not move. The return map keeps one equilibrium at codes 0 and 255 at tt and 27 C, at ss and -20 C on both supplies and at ff and 100 C, `make headroom` leaves MN2's upper fingers 0.116 V above VDsat at ss, -20 C and 1.595 V, and core_zero, core_ramp, startup and convert pass at the three corners (`signoff sim ... --schematic`). This one is built (commit 6f4f41d), and it also saves the branch's two copies of I_T.
- VBN's sink cascoded from the stack (XMBC): -0.56, -0.72 and -0.45 raw code, but XMBC sits 0.053 V below its VDsat at ss, -20 C and 1.595 V, because XMBD's 1.13 V of VSG leaves it no room. Rejected.
- The VA copy's cascode at L = 0.5 (5.88 and 19.6 um wide): 0.00, -0.13 and +0.09 raw code, but only because MPA's VSD falls to 0.19 V, into its knee, so that its current rises 0.9 % with the supply and cancels the array's. That breaks MPA's 0.1 V margin. Rejected. The array's steering cascodes at L = 0.5 put the units into triode (-2.6 raw code at tt), and a split-length MP3 with a 20/1 or 40/1 drain half moved the crossing below code 0.

MN2 of nine fingers, taken for its mismatch, also lowers the move, to -0.57, -0.72 and -0.46 raw code (schematic core, extracted array), because its drain pulls less on a three-finger stack. With both changes drawn, `make supply_move` gives -0.47, -0.58 and -0.39 raw code at -20 C, 0.72, 0.89 and 0.59 output LSB (extracted, commit 6f4f41d), a third less than on commit 1449d81. What remains comes from MP3's drain and from the copies' short cascodes. No route meets 0.5 output LSB, so supply_budget stays pending with that figure.

## Mismatch of the core, device by device

`make sensitivity` shifts the gate of one core transistor at a time by its own VGS sigma, which it takes from 40 fixed-seed copies of that instance at its own current, and reads the crossing at -20, 27 and 100 C (tt, 1.8 V, schematic, ideal comparator). On the core of commit 1449d81 it gives, at 1 sigma after the trim and the correction:

| device | VGS sigma | C per mV at -20 and 100 C | -20 C | 100 C |
|---|---|---|---|---|
| MN2, 0.5/10 | 2.48 mV | -0.15, +0.33 | 0.37 C | 0.82 C |
| MN5, 16/1 | 0.93 mV | +0.20, -0.35 | 0.19 C | 0.33 C |
| MN1, 16/1 | 0.93 mV | +0.16, -0.32 | 0.15 C | 0.30 C |
| MP4, 24 units | 0.32 mV | +0.45, -0.83 | 0.14 C | 0.26 C |
| MPA, 14 units | 0.41 mV | -0.29, +0.15 | 0.12 C | 0.06 C |
| MP3, 24 units | 0.32 mV | +0.06, +0.27 | 0.02 C | 0.09 C |
| every other device | | | under 0.04 C | under 0.03 C |

The root-sum-square is 0.49 C at -20 C and 0.97 C at 100 C. MN2 dominates at both ends. The idealised study (`scripts/transfer_study.py --mn2 ... --mb ... --stack ...`, five corners) took each remedy first:

| MN2 and MB | stack | slope at ss, ff | error after trim at ss, ff |
|---|---|---|---|
| 0.5/10, as built | 16/1 | +0.24, -0.10 % | 0.51, 0.30 C |
| two by two 0.5/10 | 16/1 | +0.68, -0.53 % | 0.90, 0.63 C |
| three by three 0.5/10 | 16/1 | +0.77, -0.64 % | 0.95, 0.69 C |
| two by two | two by two 16/1 | +0.63, -0.51 % | 0.92, 0.55 C |
| four in series of 2/10 | two by two 16/1 | -5.1, +5.6 % | 2.9, 3.5 C |
| two in series of 1/10 | two by two 16/1 | -2.8, +2.9 % | 2.1, 1.8 C |

Width moves the model bin and the slope. MN2 and MB of three in series of three 0.5/10 fingers are built (MB sixteen such groups), with the density kept at 14 units. On transistors (`make transfer`, schematic) the slope is +1.01 % at ss and -0.79 % at ff, within the 1.5 % gate, the error after the trim and the correction 0.22, 1.07 and 0.69 C at tt, ss and ff against 0.10, 0.64 and 0.35 C before, sf and fs +6.64 and -7.11 % (4.13 and 4.06 C) against +8.6 and -8.6 %, and raw codes stay 33 or more from either end at the five corners. On the drawn blocks (`make transfer`, extracted) the slope is +1.05 % at ss and -0.60 % at ff, the error after the trim and the correction 0.21, 0.72 and 0.61 C, and sf and fs +7.94 and -6.94 % (5.04 and 4.12 C). `make headroom` keeps every device 0.101 V or more above VDsat at ss, -20 C and 1.595 V, and the return map one equilibrium at codes 0 and 255 at the three corners (loop gain at most 0.59). `make sensitivity` then gives 0.31 C at -20 C and 0.63 C at 100 C at 1 sigma, with MN5 (0.34 C), MN1 (0.32 C), MN2 (0.31 C, VGS sigma 0.80 mV) and MP4 (0.27 C) leading at 100 C. On the core with MN2's cascode gated from the stack (commit 6f4f41d) it gives 0.32 and 0.62 C, and `make mismatch` over seeds 1 to 30 gives 3 sigma of 1.47 C at -20 C and 2.18 C at 100 C, against 2.62 C on commit 74c62f3 and 2.96 C (at -20 C) on commit 1449d81. With 30 samples a sigma is known to about 13 %, so the goal of 2.0 C is missed, not by much, and the stack, the next lever, is the part whose series fingers ngspice cannot solve (below).

## Series fingers stopped ngspice on states that are not solutions

Failure: with the stack as two by two 16/1 fingers, op-points at reltol = 1e-6 (scratch runs, schematic core, extracted array, tt) landed at -20 C on states of 3.7 to 5.4 uA whose loop currents did not balance (MP4 3.72 uA against MNC 2.48 uA), and ngspice reported them converged. A transient from the true state at the same code stayed at 2.09 uA, and the return map found one equilibrium. The transfer sweep then read no crossing at ff and -10 C and 4.87 C of error at ss. MN2 of nine fingers did the same at ss at a few codes. The kit's compatibility mode (ngbehavior=hsa) is needed for its nf handling, and without it the same points converged.
Fix: the op-point scripts (`scripts/mismatch.py` and the scripts built on it) solve at reltol = 1e-4, which converged at every code tried at tt, ss and ff and -20, 27 and 100 C, and solve every point a second time at 1e-3, refusing the point when VA or VB differ by more than 2 mV. The stack stays a single 16/1 pair, because its series fingers failed at every tolerance tried.

## Tests held the design's own transfer

Failure: when the correction was typed in again from the sweep of MN2 and MB of nine fingers, eight tests of the unclipped reading failed, because their known answers were worked out on the raw codes of the previous transfer (202, 166 and 67 at -20, 27 and 100 C).
Fix: the correction, sweep and records tests read a fixed typical transfer from `tests/cases/typical_transfer.csv`, and the sweep's reading takes the transfer as an argument, so the tests' answers no longer move with the design.

## Three crossings of the return map at ss and 100 C

A trial transfer sweep at ss on 1.595 V found no crossing at 100 C, because VA sat at 0.33 V at every code. The return map at ss, 100 C and 1.62 V crosses three times, at a mirror line of 0.99, 0.96 and 0.70 V (loop gains -0.41, 1.50 and 0.58), on the core of this revision and on that of commit 1449d81 alike (scratch runs of `benches/returnmap.sp`, schematic core, extracted array). The state at 0.99 V carries almost no current, and a DC solve can land there. core_zero and core_ramp start the core at the same condition to within 0.06 % of its operating point (`signoff sim signoff/canary_therm.toml core_zero core_ramp --corner ss_cold --at temp=100 --schematic`), so the start-up leaves that state on a power-up. ss and 100 C is not a corner of the sign-off, whose return_map row holds one equilibrium at the three corners, and the item stays open (return_map_ss_hot) until the start-up's sensor is shown to hold the low state away at every process and temperature.

## The trim residual at tt

`make trim_step_off` on the drawn blocks of commit 3f71da0 moves the mean code by 0.562 raw code at tt when the trim is forced one step off, against 0.375 on the schematic blocks of commit 3ce997d. Through the correction's slope at 27 C (1.03 C a raw code) that is 0.62 output LSB, over the 0.5 LSB of design review finding 5, and 0.28 and 0.41 output LSB at ss and ff. The same run on the blocks of commit 34b7f63 gave 0.562, 0.375 and 0.438 raw code. Eight temperatures an eighth of a code apart resolve the mean to an eighth, and a trim step of about half a raw code bounds the residual itself, so the raw figure sits one eighth above that bound. The ninth search bit halves the raw step and with it the residual's share, and the item stays open (trim_residual) until then. With the ninth bit the same run moves the mean code by 0.500, 0.250 and 0.125 raw code at tt, ss and ff, 0.28, 0.14 and 0.07 output LSB at 0.516 C a raw code (`make trim_step_off`, extracted, the blocks of commit d14e725), and the item is closed.

## The ninth bit

The raw step at -20 C was about 1.4 C, so one raw code moved the output by one or two codes and 25 to 28 output codes were never reached. A finer unit at 8 bits cannot hold the sf and fs corners inside the range (design review, finding 27), so the array gained a ninth bit: a half unit, with the fixed bank kept at 27 units. The code now counts half units, the search runs two 9-bit searches in 18 clocks, and raw and offset are 9 bits wide. On the drawn blocks (`make transfer`, extracted, commit 37a7778) the raw code runs from 397.0 to 119.8 at tt, 0.72 C a code near -20 C and 0.29 C near 100 C, with 88 codes or more from either end at tt, ss, ff, sf and fs, and one raw code is 0.47 to 0.58 mV of VB.

## The half unit carried less than half a unit

Failure: the half unit, two 0.84/20 fingers in series with their body on VDD, carried 0.483 of a unit at tt (0.482 at ss and -20 C, 0.483 at ff and 100 C), so array_bit_error read 2.6 to 3.1 % on bit 0 against its 1 % limit (array_steps, extracted and schematic alike). A scratch deck with the lower finger's body on its source gave 0.527, so the body effect is not the only cause: the model's current does not halve with twice the length.
Fix: both fingers are 19.43 um long, which puts the pair within 0.45 % of half a unit at the three corners (array_steps of the layout configuration, extracted, commit 6e92dca: 0.4996, 0.4978 and 0.5012 of a unit at tt, ss_cold and ff_hot). The fingers keep the unit's width and sit on one island at the matrix centre.

## The half unit's steering pair ran out of headroom

Failure: with the half unit's steering pair at bit 1's 0.42/0.15, its VSG at half bit 1's current was 31 mV lower, so the VB side sat 0.077 V above VDsat at code 511, ss, -20 C and 1.595 V, under the 0.1 V of design review finding 3 (`make headroom`, schematic, commit 6e92dca). The headroom script also flagged the half unit's source-side finger, which is in triode by design.
Fix: the pair is 0.42/0.2, which leaves it 0.125 V and the half unit 0.120 V (`make headroom`, schematic, commit 37a7778). At 0.3 the pair took 0.173 V and left the half unit 0.070 V (scratch run). The headroom script checks the half unit through its drain-side finger, as it checks MN2's and MB's series groups through their top fingers.

## The logic wrapper's outputs passed 32 bits

Failure: at nine bits the logic hands 34 bits to ngspice (array 9, trim 6, swap, shorted, code 7, raw 9, valid), and Icarus hands over at most 32 bits a port through d_cosim.
Fix: the wrapper splits its outputs over two vectors, the controls (array, trim, swap, shorted) and the results (code, raw, valid). `make ctrl_smoke` checks the bit order against a known comparator pattern, and a copy with RAW7 and RAW8 swapped reads raw_error 128.

## The logic smoke deck had the old polarity

Failure: the comparator stand-in of `benches/ctrl_smoke.sp` kept the polarity of the search before it was inverted, so at the commit before the ninth bit it read raw 255, 128 or 0 at every crossing and checked nothing.
Fix: the stand-in follows the search's polarity, and `make ctrl_smoke` fails on any figure that is not its expected value.

## Synthesis read the correction as a ROM

Failure: the stock flow's synthesis stopped at nine bits, because Yosys reads the correction's case over a 10-bit distance as a 1024 by 7 ROM, 7168 bits, above the flow's default limit of 4096.
Fix: `SYNTH_MEMORY_MAX_BITS = 8192` in `flow/config.mk`. The ROM is mapped to gates and the design holds no memory; a test checks the limit against the table's size.

## The supply row in output LSB at ss and -20 C

The supply row's figure is now the largest output-code change that the supply can cause wherever the crossing sits inside a raw code: the continuous move on op-points of the extracted core and array at 1.62 and 1.98 V, rounded up to whole raw codes and read through the fixed correction within two raw codes of where the part reads (`benches/supply.py`). At ss_cold and -20 C the crossing moves -1.141 raw code (401.98 to 400.84, from its 324.27 at 27 C), two raw codes when rounded up, and two raw codes there are 1.44 C, up to two output codes. tt and ff move 0.93 and 0.77 raw code and read one (supply bench, CI run of commit d14e725, extracted). The row therefore misses its 1 LSB at ss_cold (pending: supply_code_change). The whole converter's own transient, one conversion at each supply, reads raw 397 and 396 at tt, 402 and 400 at ss_cold and 394 and 392 at ff_hot, a change of 1, 0 and 2 output codes (at ss_cold the default offset holds the code at 0). At ff the rounded mean of the two searches adds a raw code to a move of 0.77, so the whole converter can move further than the op-point figure.

The move at ss, -20 C was taken apart on op-points of the schematic core and array (scratch runs, `scripts/supply_move.py --schematic --core`). Over 1.62 to 1.98 V MP3's current rises 0.45 % and I_T (MN2) 0.12 %, and the copies' drains rise 33 mV less than VDD because the L = 0.15 cascodes' threshold falls with their VSD, so a unit's current rises a further 0.20 % and MPA's 0.10 %. With MP3's drain held at a fixed VSD by an ideal source the move falls from -1.093 to -0.737 raw code.

Attempts of this revision, each on the schematic core and array at ss, -20 C:
- MP3 as twelve 0.84/10 fingers, out of the long-L model bin: -1.092 raw code, no change; with MP4 the same, -1.217. Rejected.
- The VA copy's cascode bias diode at the array's 1.9/1 and its cascode as two 2.94 um fingers, so that MPA's drain sits at the wide bits' 1.31 V and its current follows the units' (0.323 % against 0.324 %): -0.999 raw code, and -0.833 and -0.672 at tt and ff. One raw code when rounded up, but with no margin, and the core's drawing and the transfer at five corners would change with it. Not built.
- Every copy's cascode at L = 0.25 with the bias diodes narrowed to 0.55/1 so that the units keep their VSD: the drains then follow VDD to within 15 mV, but the units sit 40 mV nearer their knee, and the copies' current still rises 0.35 %. Rejected.

## Ripple rectified through the stack

Failure: under the ripple bench's phase-stepped 10 MHz ripple the codes spread over the eight phases and their mean moved: 318 to 323 against 320 quiet at tt (mean +0.5 raw code, 0.28 output LSB) and 115 to 118 against 116 at ff_hot (ripple bench, signoff sim, extracted, nine bits, before the fix). The drawn core couples about 75 fF of lines that follow VDD into STACK and 36 fF into VA and its lower diode, so STACK carried about a fifth of a fast supply step and VA an eighth, against VB's smaller share. The stack's weak-inversion diodes rectified what reached STACK, which lowered the core's current, and VA's step missed VB's by a few LSB at a decision.
The path was taken apart on a scratch bench of the extracted core and array, the start-up, comparator and trim with the array code held at a crossing and the clock period stepped so that eight decisions cover one ripple period (eight-bit blocks of commit 6bfcf36, tt, trip points from five input offsets). The trip point moved by up to 1.87, 1.26 and 0.40 mV from phase to phase at 3, 10 and 27 MHz, a linear term that the eight phases average out, and its mean by +0.005, +0.035 and +0.085 mV, which grew with frequency: STACK's mean fell by 0.25 mV at 10 MHz and the core's current with it. Straight and swapped trips agreed to 0.007 mV, so the comparator's own bias is not the path, and an ideal supply gave the same result, so the feed is not either. Removing the 26 fF from A1 to VDD halved VA's share.
Fix: MIM plates in the top hold STACK near VSS (22.4 x 22.4 um, about 1 pF) and bring VA's share of a supply step down to VB's (15.8 x 15.8 um, about 0.5 pF). On the scratch bench the mean trip shift is then -0.005, -0.012 and -0.021 mV and the phase spread 0.56, 0.28 and 0.08 mV. A 1 pF plate on VA recovered too slowly from the comparator's kick after the first large array steps (the first quiet conversion at 10 MHz read one code low), so it was not kept. The mean of the bench's eight codes reports where the crossing sits inside a code as much as the ripple: at eight bits, moving the temperature by 0.25 C changed the figure before the fix from 0.125 to 0.375 raw code. The trip points are therefore the measure of the path, and the row's figure the check of the whole converter. They sit above the core's devices, so they need no area of their own once the top is drawn. With them the codes read 319 to 321 at tt (mean +0.125 raw code, 0.07 output LSB), 402 at every phase at ss_cold and 115 to 118 at ff_hot (mean +0.625 raw code, 0.19 output LSB; ripple bench, signoff sim, extracted). At tt the mean shift is 0.07 output LSB at 3 MHz and at 27 MHz as well (`make ripple_frequency`, extracted), with single phases up to two raw codes at 3 MHz and one at 27 MHz. first_code_time stays at 40.5 to 40.7 us.

## Two core benches kept the eight-bit array

Failure: the first whole sign-off run at nine bits (working tree of commit 37a7778) voided core_ramp and core_zero at every corner, because their decks still gave the array eight inputs a side ("Too few parameters for subcircuit type mirror_array").
Fix: both decks steer nine-bit code 256, the middle of the range, as code 128 was at eight bits.

## The model's record counted codes that a coarse grid skipped

Failure: at nine bits the model's transfer record, read at every degree, still listed 14 to 24 codes never reached at each corner, and up to two codes a step. A degree is wider than an output LSB of 0.9375 C, so the grid itself skipped codes.
Fix: the record reads the model an eighth of a degree apart, finer than a raw code, and then finds no code left unreached at tt, ss, ff, sf or fs (`make model_transfer`, the blocks of commit 37a7778).

## Power-down

With en low the logic holds its synchronised enable low, and two kit inverters in the logic wrapper drive PD high and PDB low. The switches sit in the start-up block, beside the nodes that they hold. PG, X, VCASC and VCASA are pulled to VDD by pfets, so every pfet of the core and the array is off and the reservoirs between those lines and VDD hold no charge, and STACK and VA are pulled to VSS by nfets. The switches are 0.42/1, which keeps each one's leakage into its node at ff and 100 C under a thousandth of the core's current. VCASA became a port of the core for its switch. The start-up's pull-up from PG would otherwise hold SENSE high against the cleared stack and draw a few microamps through the injector, so its supply from PG opens with PD and an nfet holds SENSE at VSS. When PD falls, SENSE rises and the start-up kicks the core as it does on a power-up.

In the comparator a pfet opens the bias resistor's path from VDD and an nfet holds BIAS at VSS, so the preamplifier's tails and the trim's units carry nothing. A kit NOR gate on CLK and PD replaces the latch clock's inverter, so power-down holds the latch in its precharge with every node at VDD while clk runs, and an nfet clears the output latch, so COMP sits low. Every other node sits on a diode to its rail or on a driven switch.

With the scratch settle runs below, the core, array and start-up draw 0.45 nA at tt in power-down, 0.33 nA at ss and -20 C and 6.4 nA at ff and 100 C (schematic start-up, extracted core and array).

## Restart after power-down and the settle count

The settle phase now starts on the edge that releases the switches, so its count is the core's restart time. In scratch runs of the core, array and start-up released from power-down with the array at the crossing (schematic start-up, extracted core and array), VA - VB came within 0.1 mV of its final value 44 us after the release at tt, 39 us at ss and -20 C and 98 us at ff and 100 C. At ff and 100 C the follower's supply MFL ran out of current after the start-up's kick, so FD fell to PG and X drifted down in a damped relaxation of about 22 us a cycle. A longer or shorter injector (L = 8 and 2) and a weaker kick (L = 8) left 96 to 101 us. MFL at 8, 12 and 16 um wide brought it to 74.5, 74.7 and 69.7 us, with the same crossing to 0.1 uV (scratch runs, the drawn core with MFL's width edited).

MFL is now 8 um, twice its former width. Its size was once set against a start-up overshoot that left the core at zero current at ff and 100 C, so the wider device was run through core_zero, core_ramp and the return map at three codes at tt, ss_cold and ff_hot, and through the start-up's own restart bench, before it was drawn (scratch configuration of the extracted blocks with MFL's width edited). Every row held, the loop gain stayed at 0.585 at ff_hot and 0.254 at ss_cold, and the core's current came within 1 % of its operating point 79, 25.5 and 30.8 us after the release at ff_hot, ss_cold and tt, against 103, 32 and 36 us at 4 um. At 16 um it took 74 us at ff_hot, so the smaller step was taken. The transfer does not see MFL, because it only sets the follower's drain.

The settle count is 80 cycles, so the first search decision comes 86 us after the release, 11 us after the slowest corner has settled to 0.1 mV. The first code is valid on the 106th rising clock edge after en, 105.3 us after it. The restart bench reads the first code after 1 ms of power-down against the code converted from the operating point by the bench-only build.

## The restart bench cost as much as five conversions

Failure: the first restart bench took 430 CPU-s at ff_hot. ngspice caps its step at the 20 ns print step, so the millisecond of power-down cost as much as a conversion, although nothing moves in it but the clock.
Fix: the bench lets the step grow to 1 us and holds its clock high for most of the power-down. It reads the power-down current over the last 42 us before en rises, after the clock has run again for 7 us. The bench then took 276 CPU-s at ff_hot.

## The model run gave up before the first code

Failure: with 96 settle cycles the model's single-conversion run, which waited 100 clocks for valid, stopped with no code, and the model-fit tests failed.
Fix: it waits up to 200 clocks.

## Layout of the start-up and the offset trim

`layout/startup.py` draws the start-up as one row of nfets in a p-tap ring below a channel of 13 met1 tracks and one row of pfets in an n-well with an n-tap ring above it. The four pull-ups share one PDB gate bar, MSD shares its poly bar with the two pull-downs, and MPU carries the lvtn layer over its gate, grown 0.18 um as the kit's generator draws it. `layout/offset_trim.py` draws the trim's 64 unit fingers in eight rows of eight with a dummy at each end of every row and a dummy row above and below, point-symmetric about the array's centre, with bit 0 and the centre unit on opposite places of the four round the centre and bit 1 on the other two. Bits 2 to 5 are dealt out in pairs by weighted round robin, so their centroids lie on the common one and bit 0's and the centre unit's lie 7.0 and 2.8 um off it. The steering pairs and inverters sit in cells below the array.

Failure: the first start-up drawing failed DRC three ways. A gate via over MPS's or MSD's 0.15 um gate met the strips' met1, MPS's two strips were 0.44 um apart against the 0.46 um that two met2 risers need, and the pfet row's SENSE riser landed 0.3 um from the nfet row's.
Fix: MPS takes its gate out sideways, MPS's drain joins MPU's source on li so that PUS rises from MPU only, and the pfet row is shifted by 0.4 um.

Failure: the first trim drawing had 49 unmatched nets in LVS, because the met1 columns of the lower rows' sources and dummies ran from the diffusion's bottom edge down to the tap and never covered its contacts.
Fix: those columns run from the tap up to the top of the diffusion.

Failure: with the restart bench of the start-up on the trapezoidal rule, a point-to-point ringing of about 1 % on the supply inductor's current read as a late restart (69 us at tt and 172 us at ss_cold on the schematic).
Fix: the start-up's restart bench integrates with Gear's method, which gives 33 and 29 us there.

The drawn trim's mean step is 0.519, 0.447 and 0.624 mV at tt, ss_cold and ff_hot, against 0.518, 0.528 and 0.552 mV on the schematic, with the centre step within 0.002 mV of the schematic's (trim_step, signoff sim, extracted trim, schematic comparator). The schematic's bits 1 to 4 are single devices of 2 to 16 fingers, while the drawing's bits are single-finger units, which the kit's model treats differently at ss and ff, as the mirror array's fingers showed. The extracted trim carries much more wiring than the old estimates: 345 fF on BIAS and 24 to 142 fF on BIT0 to BIT5, which hang on TRIMP or TRIMN through the switches, against 2 to 20 fF estimated.

## Layout of the comparator

`layout/comparator.py` draws the comparator as three groups, each an nfet row and a pfet row round a channel of met2 tracks, with the bias resistor beside them as 32 bars of res_high_po 0.35 x 42 um joined on li at alternate ends. The schematic's eight 168 um segments are split into four each, with the same total, so that the block is 49 um tall instead of about 172 um and the schematic has the drawing's contact heads. The split moves the trim step on the schematic by 0.08 %. The first stage's input pair is four 5/1 fingers a side in ABBAABBA with a dummy at each end, its loads are in common centroid with lvt dummies, and the second stage's pair is in ABBA. The StrongARM latch's nfet and pfet rows are mirrored about the second stage's axis, AMPA and AMPB rise on met3 straight to the latch's input gates with the latch clock's trunk on the axis between them, and INA and INB enter side by side on met2 tracks of one width and length, in mirror-image routes to the transmission gates.

Failure: the first drawing decided wrong 12 times on the staircase, because the routing put 1.65 fF between AMPA and the latch clock against 0.11 fF on AMPB, and the clock's edge kicked a -6.8 mV preamplifier difference the wrong way. The general track packing also put DECIDEA beside LTAIL (2.17 fF against 0.12 fF on DECIDEB).
Fix: mirrored met3 risers to the latch's gates with the clock between them, a hand-set track order in the latch's channel with rail shields beside DECIDEA and DECIDEB, and mirrored jogs.

Failure: a residual input offset of -0.17 mV remained, from a single-sided gate contact on the tail's precharge device, clock tracks that crossed only AMPA's trunk and AMPA running 4 um farther than AMPB.
Fix: both sides contacted, the clock buffers moved to the block's end, and mirror-image tracks for AMPA and AMPB. The extracted comparator's offset is -0.01 to -0.03 mV at the three corners (a ramp deck, scratch run), and the trim step at tt is 0.9 % larger than the schematic's.

Failure: LVS found INA shorted to INB, where GATEB's met3 jog landed between the two input jogs.
Fix: the input risers' places are reserved before any other jog is placed.

## The drawn comparator decided a trial before VB settled

Failure: with every block drawn, the sweep at tt read raw 192 at 80 C against the model's 188, and the error after the trim rose from 0.62 C to 1.56 C (sweep bench, CI run of commit ddab207, extracted). Both searches kept the trial at code 192, which follows the trial at 128. VB steps by about 33 mV there and settles with a time constant of about 0.15 us, so half a clock later, when the latch decides, VA - VB is -0.7 mV against its settled -1.76 mV, and the preamplifier is still recovering from the previous trial's +31 mV. The drawn comparator's first stage lags the schematic's by about 20 ns, and its second stage still held +20 mV of the old sign at the decision, where the schematic's had crossed to -10 mV. A scratch rerun of the 80 C deck with one block at a time on the schematic read 188 with the schematic comparator and the drawn trim, and 192 with the drawn comparator and the schematic trim, so the comparator's own wiring tips it, but the margin was small on the schematic as well: the input crosses zero only 60 ns before the decision.
Not fixed in this revision. A faster VB node needs MB's gate area or current changed in the core, and a later decision needs a clock phase that the 1 MHz clock does not give. The item stays open (trial_settling).

## The power-on run stopped where the logic left its unknown state

Failure: with the power-down built, `make power_on` stops with a time step too small at 109 us, where en falls for the first time after a start with en high (tt, extracted blocks of commit ddab207). Until then the logic's registers are unknown, d_cosim hands them to the analog side as low, so PD is low and the blocks run, and SHORT reads 2.4 V. When en falls, every control of the logic changes at once and PD rises. Gear's method stopped at the same time.
Not fixed in this revision (pending: power_on_run). The run still shows that no code comes with en high from the start (valid low at 108 us, against a first code at 105.3 us after a reset), and the restart bench reads a start after en falls and rises at three corners.

## The sign-off run took 104 CPU-minutes

Failure: the clean-clone `.ci/run` of commit ddab207 took 6226 CPU-seconds (104 CPU-minutes) against the 90 CPU-minute budget, and that of commit 4bdaf47, with four sign-off jobs at a time instead of eight, 5827 CPU-seconds. The restart bench added about 290 CPU-seconds a corner, the drawn comparator and trim made every conversion slower (the convert bench at tt took 48 CPU-seconds alone for 48.5 us, about 1 CPU-second a simulated microsecond against 0.72 on the schematic comparator and trim), and the ripple bench alone took about 540 seconds a corner.
Attempted fix, not enough: the sign-off runs four jobs at a time, because with eight the simulations slowed one another. The restart bench runs at ss_cold and ff_hot, where the core restarts slowest, and a short power bench reads the power-down current at tt. The restart bench's reference reads one code instead of two. The supply bench runs the whole converter's transient at -20 C only, where the crossing moves. The comparator's staircase row is held once, on the drawn comparator in the layout configuration. The convert and current benches start from the operating point on the bench-only build, as the restart bench converts after the product's own start.
The clean-clone run of commit 5c4d966 with these changes took 6580 CPU-seconds, so the budget is still missed (pending: run_time).

## The flow and the trim search missed the new power-down port

Failure: the first sign-off run after the logic gained its power_down output failed the flow bench, because the constraints gave that port no output delay and the flow's timing script refuses an unconstrained endpoint, and every sample of comparator_offset gave no value, because the trim-search deck still gave the logic wrapper its old ports ("Too few parameters for subcircuit type canary_therm_ctrl").
Fix: power_down has an output delay of half a period in `flow/canary_therm_ctrl.sdc`, and the trim-search deck connects PD and PDB. The routed logic then had a worst slack of 0.330 and 0.095 ns at the slow and fast corners (CI run of commit ddab207).

## The array's cascode implant fell 5 nm short

Failure: psdm enclosed the fixed bank cascode's diffusion in the mirror array by 0.120 um at its top and bottom edges, against psd.5a's 0.125 um, at (1.025, -13.52) and (1.025, -16.48) um. The device starts at -16.4175 um, off the 5 nm grid, and the diffusion and its implant were rounded to the grid each on its own, in opposite directions. The kit's KLayout deck that the sign-off runs holds no psd.5a or nsd.5a rule, so the sign-off passed it.
Fix: the drawing helpers draw every implant round the diffusion or tap as rounded, so it encloses it by 0.125 um wherever the device sits, and `make implant` checks psd.5a and nsd.5a on all five blocks in KLayout within `make test`. Only those two psdm edges moved, and the array's merged extraction is the same netlist (`make implant` and `make layout`, commit 67f8319).
