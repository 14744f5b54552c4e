# canary-therm

canary-therm is a direct temperature-to-digital converter IP for a SKY130 microcontroller die. It gives a 7-bit code of about 0.94 C per LSB over -20 to 100 C from the 1.62 to 1.98 V supply that it shares with the CPU's logic, with no voltage reference and no ADC.

A five-transistor inverse-Widlar core sets a current I_T from thresholds and geometry. A fixed copy of I_T feeds a stack of two weak-inversion nfet_01v8 diodes, whose top is VA. A binary-weighted PMOS mirror array copies I_T with a gain M into a strong-inversion nfet_01v8 diode built of the core's own MN2 finger, whose top is VB. Its lowest bit is a half unit, so the 9-bit search counts half units. Every unit of the array stays on and steers its current to VB or to a dump, so the core never sees the code. VB rises with M, and the M at which VB crosses VA falls as temperature rises, because it is set by a thermal voltage against MN2's threshold-referenced overdrive. A successive-approximation search of the array finds that M. A comparator with a 6-bit offset trim, searched at power-up with its inputs shorted, makes each decision, and every conversion is a straight and a swapped search whose rounded mean is the raw code. The logic maps the raw code's distance from the part's own 27 C reading to the output code through a fixed correction taken from the typical corner.

This revision powers the analog blocks down while en is low and restarts them from zero current at every rise of en, and it draws the start-up, the comparator and the offset trim, so the converter's rows simulate all five analog blocks from their extracted layout. The previous revision's ninth search bit, a half unit in the array, keeps the raw code at about 0.72 C a code at -20 C, so every output code from -20 to 100 C is reached. MN2 and MB are built of three in series of three 0.5/10 fingers, MN2's cascode takes its gate from the stack, the supply and ripple rows read their figures in output LSB, and a batch row holds ten mismatch samples of the core and array within the specification's 3.0 C. Every temperature error is read through the fixed correction without clipping at codes 0 and 127. A real-number model, fitted at each corner from block simulations, carries the logic's bench and the records too long for CI, and the logic goes through the kit's stock OpenROAD flow. The datasheet is `doc/datasheet.md`.

## Block diagram

```
                VDD (1.62 to 1.98 V, through the source impedance)
                 |
   +-------------+--------------------------------+---------------------------+
   |             |                                |                           |
 startup --> core: MN5, MN1 (deep n-well), MN2 + cascode, MP3/MP4, follower   |
 (sensor,        |   PG (mirror line), VCASC, VCASA (cascode biases)          |
  X kick,        |                                                            |
  injector,      +--> VA copy (14 units + cascode) --> MA1 (deep n-well) / MA2 --> VA
  power-down
  switches) <-- PD, PDB
                 +--> mirror array: fixed bank (27) + a half unit + bits of 1 to 128 units,
                      each unit steered by a pfet pair to MB or to the dump --> VB
                                                                                 |
             comparator: input switches (straight, swapped, shorted) <-----------+
                         two-stage preamplifier + offset_trim (6 bits, 32 = zero)
                         StrongARM latch + output latch, bias cut by PD
                 |
                 v  comp
             canary_therm_ctrl (SystemVerilog): power-down until the synchronised
             enable, settle, trim search, one clock a trial, 18-clock conversions,
             raw = rounded mean, code = correction(raw - offset), valid
                 |
   clk, en, offset[8:0] in        code[6:0], raw[8:0], valid out
```

| file | block |
|---|---|
| `spice/core.sp` | MN5, MN1 in deep n-well, MN2 of three by three 0.5/10 fingers with its cascode, loop mirror MP3/MP4, follower, cascode biases, VA copy and stack, MB of sixteen such groups, dump |
| `spice/mirror_array.sp` | fixed bank of 27 units, a half unit of two 0.84/19.43 fingers in series, bits of 1 to 128 units of pfet_01v8 0.84/20, steering pairs and their drivers |
| `spice/startup.sp` | zero-current sensor, X kick and injector into the stack, and the power-down switches of the core and the array |
| `spice/comparator.sp` | input switches, two-stage preamplifier, StrongARM latch, output latch, and the bias's power-down |
| `spice/offset_trim.sp` | 6-bit current trim into the first preamplifier stage |
| `spice/canary_therm.sp` | the top, with 18 pF of MOS decoupling and MIM plates that hold STACK and VA against supply ripple |
| `spice/canary_therm_ctrl.sp` | the logic in ngspice through d_cosim, with kit inverters driving every control and PD and PDB |
| `layout/core_array.py` | the drawing of the core and the mirror array (gdstk), and the shapes and helpers that the other drawings use |
| `layout/startup.py`, `layout/comparator.py`, `layout/offset_trim.py` | the drawings of the start-up, the comparator and the offset trim; `layout/extract.py` extracts every block with parallel fingers merged |
| `layout/implant_check.py`, `layout/implant.drc` | the implant enclosure of every block's diffusion and tap (psd.5a and nsd.5a), in KLayout |
| `rtl/canary_therm_ctrl.sv` | the search logic; `rtl/canary_therm_correction.sv` is the fixed correction, generated by `scripts/correction.py` |

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the CPU's logic |
| clk | in | 1 MHz conversion clock |
| en | in | high to convert; low resets the logic, clears code, raw and valid, and powers the analog blocks down |
| offset[8:0] | in | the part's raw code at 27 C (one-point trim); 320 is the typical value |
| code[6:0] | out | (T + 20 C) / 0.9375 C, rising with temperature, clipped to 0 and 127 |
| raw[8:0] | out | the search result in half units of the array, before the trim and correction; it falls as temperature rises |
| valid | out | high once a code is ready, low while en is low |

After en rises the logic releases the power-down on its second synchroniser edge, waits 80 settle cycles while the core restarts from zero current, searches the trim in 6 clocks and then converts every 18 clocks, so the first code is valid on the 106th clock edge after en (105.3 us in the logic smoke deck, `make ctrl_smoke`, schematic kit cells with the logic in Icarus).

## Integration

en is the logic's only reset and the analog blocks' power-down. You must hold en low while VDD rises and until VDD is within 1.62 to 1.98 V, for example by driving it from a CPU register that the die's power-on reset clears, and keep clk running while en is high. If en rises with the supply, the registers start at arbitrary values, and the IP can show a stale code with valid high, or stop in a search, until en falls. `make power_on` shows this case in part: with the supply up and en high from the start, valid is still low at 108 us, where a reset logic gives its first code at 105.3 us (tt, the blocks of commit ddab207, extracted). The run then stops on a time step too small at 109 us, where en falls and the logic leaves its unknown state, so the start after it is not shown there (pending: power_on_run); the restart bench shows a start after en falls and rises.

While en is low the analog blocks draw next to nothing, so a CPU that reads the temperature now and then should drop en between readings. clk may run or stop while en is low. When en rises the core restarts from zero current, and the first code is ready on the 106th clock edge. Every code after a power-down is therefore a first code, and the restart bench compares it with the code converted from the operating point (Results). The mean current at one reading a millisecond, with en dropped after each first code, is in the table of Results.

| pin state | analog blocks | logic outputs |
|---|---|---|
| en low | switched off: PG, X and both cascode lines at VDD, the stacks at VSS, the comparator's bias cut and its latch in precharge, COMP low | code, raw and valid cleared |
| en rising | released on the second clk edge after en, then 80 clocks of settling | valid low until the first code |
| en high | running | a new code every 18 clocks |

Change offset only while en is low, because the logic reads it into the code register at every conversion without a synchroniser. Read code and raw in step with clk: they change together every 18 clocks with no handshake, so a reader on an unrelated clock can catch a mix of old and new bits. The reset test judges the outputs from the first rising clock edge with en low, because en is the logic's only reset.

## Layout

`make layout` draws every analog block into `build/gds`, the core and the mirror array with `layout/core_array.py` and the start-up, comparator and offset trim each with its own script, and extracts each with Magic, capacitance only, with parallel devices merged into one instance with a multiplier (`build/merged`). GDS and extracted netlists are built, never committed. The pictures are made by `make layout_plots` (KLayout) from the same GDS.

| block | size | area | transistors matched in LVS, merged | wiring capacitance |
|---|---|---|---|---|
| core | 169.03 x 106.25 um | 17,959 um2 | 34 | 2,777 fF |
| mirror_array | 309.79 x 153.13 um | 47,439 um2 | 68 | 12,169 fF |
| startup | 23.09 x 19.77 um | 456 um2 | 14 | 62 fF |
| comparator | 70.41 x 49.01 um | 3,451 um2 | 106 | 303 fF |
| offset_trim | 150.25 x 44.25 um | 6,648 um2 | 37 | 607 fF |
| all five | | 75,953 um2 | | |

The sizes and areas are those that `make layout` prints and the sign-off's area figures, and the device counts and wiring capacitance are the sign-off's LVS and wiring figures, all from the clean-clone run described under Results (commit ddab207). The total is the sum of the blocks. The top's 18 pF of MOS decoupling (2,350 um2 of gate) and the wires between the blocks are not drawn, and the two MIM plates of the top sit over the core's devices.

![core](doc/core_layout.png)

![mirror array](doc/mirror_array_layout.png)

![start-up](doc/startup_layout.png)

![comparator](doc/comparator_layout.png)

![offset trim](doc/offset_trim_layout.png)

The array's 282 units (27 fixed and bits of 1 to 128) and the half unit fill 24 rows of 12 fingers of 0.84/20 in a point-symmetric plan, with a dummy finger at both ends of every row and a dummy row above and below. The half unit's two 0.84/19.43 fingers share one island at the centre of the matrix, with bit 1's unit and one fixed unit below them, and every other bit's centroid lies on the array's centre (bit 1's is 10.5 um and 3.6 um off, the half unit's 0.3 um and 3.6 um, the fixed bank's 0.36 um). The steering pairs and their drivers sit under the matrix, the VCASC reservoir over it, and a ring of p taps round the whole block. In the core, MP3, MP4 and MPA share one common-centroid matrix of pfet units with dummies all round, MN5 is interdigitated with MA2 and MN1 with MA1 (each of MN1, MA1, MF and MN2's cascode MNC in its own isolated p-well), MN2's nine fingers sit at the centre of the 0.5/10 matrix with MB's 48 three-finger chains around them and MD's fingers at the top and bottom, every series level on the common centroid, and VA and VB leave the block on adjacent tracks of one length.

The comparator's first-stage input pair is four 5/1 fingers a side in ABBAABBA with a dummy at each end, its loads are in common centroid with lvt dummies, the second stage's pair is in ABBA, the StrongARM latch is mirrored about the second stage's axis, and INA and INB enter on side-by-side met2 tracks of one width and length in mirror-image routes. Its bias resistor is 32 bars of res_high_po beside the devices. The trim's 64 unit fingers sit in eight rows of eight with dummies round them, point-symmetric about the centre, so that bits 2 to 5 have their centroid on the common one and bit 0 and the centre unit sit 7.0 and 2.8 um off it on opposite sides. The start-up is one row of nfets and one of pfets round a channel. The design notes give the details.

`signoff/canary_therm_layout.toml` (kind analog) requires zero DRC errors in KLayout (one thread) and in Magic's full rules and an LVS match in netgen for all five blocks, and holds rows on each block alone, on the merged extraction. In the clean-clone run described under Results it gave SIGNOFF PASS:

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| array_bit_error: largest error of a bit's current against its binary weight, array alone | 0.094 % | 0.387 % | 0.215 % | at most 1 % |
| core_supply_sensitivity: change of VA for 0.1 V of supply ramped over 100 us, core alone | 0.396 mV/V | 0.79 mV/V | 1.12 mV/V | at most 5 mV/V |
| startup_restart_error: the core's current after a release from power-down against its operating point, start-up with the core and array | 1.3e-04 % | 1.2e-04 % | 2.4e-05 % | at most 1 % |
| startup_second_restart_error: the same after a second power-down | 1.3e-04 % | 1.2e-04 % | 2.4e-05 % | at most 1 % |
| comparator_staircase: wrong decisions on a staircase of +-0.1 to +-1 mV at three common modes, trim at code 32 | 0 | 0 | 0 | none |
| trim_step_size: mean step of the trim's input crossing from code 0 to 63 | 0.523 mV | 0.453 mV | 0.628 mV | 0.4 to 0.8 mV |
| trim_centre_step: mean of the two steps about code 32 | 0.506 mV | 0.438 mV | 0.607 mV | 0.3 to 0.8 mV |
| trim_zero: crossing at code 32 | -0.015 mV | -0.013 mV | -0.016 mV | -0.1 to 0.1 mV |
| trim_range_low, trim_range_high: crossings at codes 0 and 63 | -16.8, +16.2 mV | -14.5, +14.0 mV | -20.1, +19.4 mV | -25 to -12 and 12 to 25 mV |

Its planted faults, in the table of the next section, are caught.

The kit's KLayout deck that the sign-off runs (`sky130A_mr.drc`) has no rule for the implant's enclosure of diffusion and tap, psd.5a and nsd.5a of the SKY130 rules: psdm and nsdm enclose the diffusion and tap that they cover by at least 0.125 um, except on an edge where a p and an n region of one diffusion butt. `make implant` checks both rules on all five blocks with the project's own KLayout script, `layout/implant.drc`, and fails on any violation and on any block that it cannot check; `make test` runs it before the tests and the sign-off. The drawing helpers draw every implant round the diffusion or tap as snapped to the 5 nm grid, so it encloses it by 0.125 um exactly. `make implant` finds no violation in any of the five blocks (clean-clone `.ci/run` of commit 67f8319). That commit moved only two psdm edges of the array, by 5 nm, and Magic's merged extraction of the array is the same netlist as before it, capacitor for capacitor; in that run the layout configuration's areas, wiring capacitances and the worst corner of each row equal those above.

## Model and logic

`model/canary_therm_model.sv` is a real-number model of the converter around the same search RTL as the silicon. VA and the VB curve are kept at each of up to eight temperatures, with VB = VT + A ln(exp(k sqrt(M)) - 1) + R M for M units steered to MB (the EKV interpolation from weak to strong inversion, with a mobility term), and a cubic through the four nearest temperatures carries them in between. The comparator decides on VA - VB, straight or swapped, plus its residual offset, the offset before the trim less the trim code's steps from 32. The units of each bit and of the fixed bank can carry their own error.

The sweep bench fits the model at its corner from block simulations: VA, and VB at 17 array codes from 0 to 511, of the core, array and start-up at its eight temperatures, and the comparator's input crossing at trim codes 31 to 33 (`model/fit.py`). It then runs the model in Icarus at the same temperatures, trimmed at 27 C with its own raw code, and prints model_error_lsb, the largest difference between the model's code and the transistors' at the seven temperatures.

`benches/sar_tb.sv` is the logic's self-checking bench around the model (5642 checks): the trim search at 18 offsets from -40 to +40 steps, a crossing just inside each side of every code edge (1026 crossings) with the code through the correction at five offsets, straight and swapped searches split by residual offsets, en dropped at seven points of the sequence with the power-down set at once, released on exactly the second edge after en rises and the next code on exactly the 106th edge, and two pulses on en shorter than a clock that must leave the power-down set. `benches/sar_reset.sv` checks every output, the power-down included, for unknown values over 301 samples from the first clock edge with en low through the first code. `make ctrl_smoke` runs the logic wrapper in ngspice against a comparator stand-in with a known pattern and checks raw, code, the array's nine trials, the trim and both polarities of the power-down. `flow/run_flow.py` runs the logic through the stock flow of `$FLOW_HOME` on sky130hd into `build/flow` and times the routed design in OpenROAD at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate, each corner with its own RC extraction. The flow's own `make lvs` fails as installed and is not used.

The sign-off plants five faults in copies of the project, and each is caught:

| fault | patch | caught by |
|---|---|---|
| a bit-8 unit of the array with its drain via on the bit-7 track (layout) | `tests/faults/array_unit_on_wrong_track.patch` | LVS of the array |
| a bit-5 unit of the offset trim with its drain on the bit-4 track (layout) | `tests/faults/trim_unit_on_wrong_bit.patch` | LVS of the trim |
| the half unit's steering inputs crossed in the array's schematic and drawing alike (circuit) | `tests/faults/array_bit0_steering_crossed.patch` | array_bit_error, 200.6 % |
| the VA copy sized at 12 units instead of 14 in the core's schematic and drawing alike (circuit) | `tests/faults/va_copy_twelve_units.patch` | convert_typical, 12.87 LSB; on the blocks of commit 4599ef1 the model fitted on a patched copy moved from raw 166 to 154 at 27 C and its largest error at tt from 1.38 to 3.12 C (`scripts/model_records.py transfer --corner tt`) |
| the mean of the two searches rounded down (logic) | `tests/faults/mean_rounded_down.patch` | logic_bench, 52 failures |

## Results

The corner figures come from the whole `signoff run` in `.ci/run` on a clean clone of commit ddab207 with an empty HOME and the shared lock beside it (8 cores). In every row that uses them, all five analog blocks are their merged extraction, and the top's decoupling and wires, the logic wrapper and its kit cells are the schematic (signoff's table calls the benches that include kit cells "schematic"). The models configuration gave SIGNOFF OPEN, because its one failure, supply_code_change at ss_cold and -20 C, is on the pending list, and the layout configuration gave SIGNOFF PASS; `.ci/run` exited 0. The other items of `signoff/pending` are the project's own rows, which the sign-off does not judge.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| convert_typical | 0.13 LSB (code 50, raw 320) | (tt only) | (tt only) | at most 8 LSB |
| convert_valid | 1 | 1 | 1 | at least 1 |
| temp_error, unclipped | 1.56 C (1.56 C clipped) | 0.94 C | 0.94 C | at most 3.0 C (stretch 2.0 C) |
| supply_code_change, -20 and 100 C | 1, 1 LSB | 2, 1 LSB | 1, 1 LSB | at most 1 LSB |
| ripple_code_shift | 0.00 LSB | 0.00 LSB | 0.23 LSB | at most 1 LSB |
| supply_current | 30.2 uA | (tt only) | (tt only) | at most 60 uA |
| first_code_time | 104.6 us | 104.5 us | 104.7 us | at most 150 us |
| core_ramp_start | 1.3e-04 % | 1.2e-04 % | 8.7e-04 % | at most 1 % |
| core_zero_start | 1.3e-04 % | 1.2e-04 % | 8.7e-04 % | at most 1 % |
| return_map, codes 0, 128, 255 of the whole units (the half unit follows their lowest bit, so codes 0, 256 and 511) | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | exactly 1 |
| core_loop_gain | 0.328 | 0.254 | 0.585 | at most 0.9 |
| comparator_offset, 30 samples at tt | largest 0.625 mV | | | at most 1.0 mV |
| comparator_noise (stretch, an estimate from .noise) | 0.106 mV rms | 0.095 mV rms | 0.128 mV rms | at most 0.3 mV rms |
| restart_code (the project's own row: first raw code after 1 ms of power-down against the code from the operating point) | (not a row corner) | 0 raw code (raw 402) | 0 raw code (raw 116) | at most 1 raw code |
| restart_time (the project's own row: first code after en rises from 1 ms of power-down) | (first_code_time) | 105.3 us | 105.3 us | at most 150 us |
| power_down_current (the project's own row at tt, power bench: en low from the start, clk running, 40 to 60 us) | 0.0050 uA | 0.0011 uA (restart bench, printed) | 0.578 uA (restart bench, printed) | at most 0.1 uA at tt |
| mean current at one reading a millisecond (restart bench, printed, no row) | 3.17 uA (commit ddab207) | 3.92 uA | 2.48 uA | |
| batch_error (the project's own row, ten fixed-seed samples at tt, ideal comparator) | largest 1.88 C | | | each at most 3.0 C (stretch 2.0 C) |
| model_agreement (model against transistors) | 1 LSB | 1 LSB | 1 LSB | at most 1 LSB |
| logic_bench (model, 5642 checks) | 0 failures | (no corners) | | none |
| logic_reset (Icarus, 301 samples) | 0 unknown outputs | (no corners) | | none |
| logic_route (stock OpenROAD flow, 591 cells, 12,722 um2 of core) | 0 violations | (no corners) | | none |
| logic_slack_slow, logic_slack_fast (5 % derate) | 0.330 ns, 0.095 ns | (the flow's own corners) | | at least 0 |

The sweep reads the raw code at -20, 0, 20, 40, 60, 80 and 100 C and at 27 C, and reads each through the design's fixed correction after a one-point trim at 27 C. Its figure reads the correction on past codes 0 and 127, because the clipped code hides a part that reads low at -20 C or high at 100 C, and the clipped figure is printed beside it (1.56, 0.94 and 0.94 C at tt, ss_cold and ff_hot). The raw codes run from 397 to 120 at tt, 402 to 120 at ss_cold and 392 to 116 at ff_hot, at least 109 codes from either end of 0 to 511 (raw_margin 114, 109 and 116). At tt the error is 1.56 C at 80 C, where the transistors read raw 192 against the model's 188: the search decides the trial at code 192 while VB is still settling from the trial before, and the drawn comparator recovers a little later than the schematic one (pending: trial_settling; design notes).

The supply row's figure is the largest output-code change that the crossing's continuous move on op-points of the core and array can cause wherever the crossing sits inside a raw code (`benches/supply.py`): the move, -0.93, -1.14 and -0.77 raw code at -20 C at tt, ss_cold and ff_hot, is rounded up to whole raw codes and read through the fixed correction near where the part reads. At ss_cold and -20 C two raw codes can move the output by two codes, which misses the row (pending: supply_code_change); the whole converter's own transient changes the output code by 1, 0 and 2 (raw codes 397 to 396, 402 to 400 and 394 to 392; at ss_cold the default offset holds the code at 0) at -20 C at the three corners. The transient runs at -20 C only, because at 100 C the crossing moves by hundredths of a raw code. The ripple row reads its mean raw shift through the correction's local slope where the part reads: 0, 0 and 0.75 raw code at tt, ss_cold and ff_hot, with single phases within one, zero and two raw codes.

The restart bench toggles en twice: it drops en in the middle of the first conversion after a start from power-down, holds it low for 1 ms, raises it, reads the first code and drops en again just after it. It runs at ss_cold and ff_hot, where the core restarts slowest. The first code after the millisecond equals the code that the bench-only build converts from the operating point (raw 402 and 116), as it did at tt as well in the CI run of commit ddab207 (raw 320), when the bench also ran there. The power-down current is read over the last 44 us of the millisecond with clk running, with the bench's own clock and enable drivers on a supply of their own, and the mean current adds the charge of one start, from en rising to 10 us after it falls, to the rest of the millisecond in power-down. At tt the power bench reads the power-down current from 40 to 60 us with en low from the start, which still holds some of the blocks' decay and so reads above the current after a millisecond (0.0029 uA at tt in the restart bench of commit ddab207). The supply bench, ripple bench, sweep, convert and current benches start from the operating point with the bench-only logic build that holds the power-down off and settles for two cycles, so their figures are those of a running part. startup, restart and the core's ramp and zero benches start from zero current.

The batch row finds the raw code at the sweep's eight temperatures for each of ten fixed-seed mismatch samples on op-points of the core, array and start-up, every array unit and every finger its own draw, with an ideal comparator, and reads the error after the one-point trim and the fixed correction without clipping. The largest of the ten is 1.88 C, and the ten read 1.88, 0.94, 0.94, 0.62, 0.94, 0.94, 0.94, 0.94, 0.94, 0.94 C.

The clean-clone `.ci/run` of commit ddab207 took 6226 CPU-seconds (104 CPU-minutes: 6133 s user and 93 s system) and 15.6 minutes of wall time on 8 cores, that of commit 4bdaf47, with four sign-off jobs at a time, 5827 CPU-seconds and 23.3 minutes, and that of commit 5c4d966, which moves the restart bench to ss_cold and ff_hot and adds the power bench at tt, 6580 CPU-seconds (110 CPU-minutes: 6471 s user and 109 s system) and 26.5 minutes, with the same verdicts and exit 0 each time. That of commit 67f8319, which adds the implant check (14 CPU-seconds for `make implant` and 14 for its tests, each timed alone in the work tree on that commit), took 11049 CPU-seconds (184 CPU-minutes: 10918 s user and 131 s system) and 44.7 minutes of wall time on 8 cores, and that of commit 3ec32d7, which changes only the implant check's code and documents, 11929 CPU-seconds (199 CPU-minutes: 11790 s user and 139 s system) and 49.4 minutes, each with the same verdicts and exit 0. On that run's machine the convert bench at tt alone (`signoff sim ... convert --corner tt`) took 91 CPU-seconds on a clone of commit ddab207, against the 48 recorded for that commit, and 118 on commit 67f8319, so the same simulation ran about 1.9 times slower there. Every one is over the 90 CPU-minute budget (pending: run_time). The ripple bench takes about 540 seconds a corner and the restart bench about 290.

### Runs outside CI

Each of these was run on the blocks of commit 37a7778 (the ninth bit, MN2 and MB of nine fingers, the core and the array drawn), unless the row names commit d14e725, whose blocks add only the ripple plates in the top, which no operating point sees, and its figures are as printed. Extracted means the merged extraction of the core and the array with the start-up and the other blocks on the schematic.

| run | result |
|---|---|
| `make transfer` (the transistor sweep at 33 codes, 14 temperatures and five corners, extracted) | raw 397.0, 320.6 and 119.8 at -20, 27 and 100 C at tt; at least 88 codes from either end at tt, ss, ff, sf and fs; 0.47 to 0.58 mV of VB a raw code; slope +1.03 % (ss) and -0.59 % (ff) against tt; 0.21, 0.71 and 0.59 C after the trim and correction at tt, ss and ff (pending: transfer_curvature_ss); +7.88 and -6.93 % at sf and fs, 5.01 and 4.11 C (pending: transfer_sf_fs) |
| `make mismatch` (30 fixed-seed samples at tt and 1.8 V, each array unit and each finger of MN2 its own draw, ideal comparator, schematic) | 3 sigma of the error after the trim and the correction, read without clipping, 1.60 C at -20 C and 2.04 C at 100 C, the largest (goal 2.0 C, pending: core_mismatch), and 1.76 C at 80 C on the clipped code, which holds every sample at code 127 at 100 C; the worst sample reads 1.88 C unclipped and 1.25 C clipped; the array's INL at most 0.95 raw code and its DNL at most 1.30 raw code (a raw code is a half unit, 0.3 to 0.7 C), and its own part of the error after the trim at most 0.51 C; unit sigma 1.2 to 1.8 %; the core's shift over the samples, with the array's INL taken out, has a sigma of 2.51 raw codes at -20 C and 1.15 at 100 C (written for `make model_mismatch`) |
| the supply bench of the CI run (op-points at 1.62 and 1.98 V, extracted, commit d14e725) | the crossing moves -0.93, -1.14 and -0.77 raw code at -20 C at tt, ss_cold and ff_hot; at the correction's 0.72 C a raw code there that is 0.71, 0.87 and 0.59 output LSB (arithmetic on the printed moves), against the plan's 0.5 (pending: supply_budget); `make supply_move` was not run at nine bits |
| `make headroom` (ss, -20 C, 1.595 V, codes 0, 256 and 511, schematic) | every checked device at least 0.100 V above VDsat (bit 1's VB-side steering cascode at code 511), the half unit 0.120 V and its steering pair 0.125 V; from VDD to the stack 0.396 V against the 0.452 V that MP3 and a cascode under it need |
| `make trim_step_off` (eight temperatures a raw code apart from 27 C, the trim one step up and down, extracted, commit d14e725's blocks) | the mean code moves by 0.500 raw code at tt, 0.250 at ss (1.62 V) and 0.125 at ff (1.98 V); at 0.516 C a raw code at 27 C that is 0.28, 0.14 and 0.07 output LSB, within the 0.5 LSB of design review finding 5 |
| `make ripple_frequency` (the ripple bench at 3 and 27 MHz, tt, extracted, commit d14e725's blocks) | mean shift 0.125 raw code, 0.07 output LSB, at both; single phases 319 to 322 at 3 MHz and 319 to 320 at 27 MHz against 320 quiet |
| `make settling` | last run at eight bits (commit 4599ef1, schematic): every single trial settled to half an eight-bit raw code within 72 ns at ss, -20 C and 1.62 V; not run at nine bits |

The model records were run on the blocks of commit 37a7778, on the model fitted at each corner from the extracted core and array and the schematic comparator (`scripts/model_records.py`), and read without clipping, with the clipped figure beside.

| run | result |
|---|---|
| `make model_transfer` (an eighth of a degree apart from -20 to 100 C, trim at 27 C) | raw 397 to 119 (tt), 402 to 121 (ss, 1.62 V) and 392 to 117 (ff, 1.98 V); largest error 0.88 C (tt), 1.44 C (ss) and 1.12 C (ff), and 0.94, 1.19 and 1.12 C on the clipped code; no code of 0 to 127 left unreached, and no step of more than one code from one point to the next |
| `make model_mismatch` (200 samples, seed 8: each bit's units at 1.45 % unit sigma, the comparator's offset before the trim at 7.66 trim steps sigma, the core's shift from the population of `make mismatch`) | 3 sigma of the unclipped error 1.92 C (tt), 2.02 C (ss) and 2.26 C (ff), each the largest at 100 C, and 1.57, 1.44 and 1.45 C on the clipped code (at 80 C); largest error 2.81, 2.81 and 1.88 C unclipped and 1.56, 1.56 and 1.88 C clipped; all within 3.0 C, and 99.5, 97.0 and 100 % within 2.0 C |
| `python3 scripts/model_records.py transfer --corner sf --corner fs` (1.8 V) | raw 387, 305, 87 (sf) and 406, 334, 148 (fs) at -20, 27 and 100 C; largest error +5.25 and -4.44 C after the trim and correction, +4.56 and -4.44 C clipped (pending: transfer_sf_fs) |

The transfer choice, its attempts and every design failure are in `doc/design_notes.md`; the review findings and the test of each are in `doc/design_review.rst`; what is open is in `signoff/pending`.

## Set-up and use

This project needs `signoff`, the sign-off command of this workplace, on PATH, with ngspice 45, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`, and the gdstk Python package. `make datasheet_plots` also needs matplotlib. Only the last line `SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

One command runs a typical conversion and prints the code:

    make convert

One command runs the tests, as `.ci/run` does: it builds the logic and the model, checks that the logic synthesises, draws and extracts the layout, checks the implant enclosure of every drawn block (`make implant`), runs the measurement tests and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`:

    make test

`.ci/run` installs the Debian packages that these use (make, python3-numpy, python3-pytest, python3-pip) and gdstk 1.0.2 from PyPI, calls `make test` and prints its CPU and wall time.

Longer runs are make targets outside CI:

| target | what it runs |
|---|---|
| `make layout_plots` | the pictures of the five drawn blocks in `doc/`, from the GDS of `make layout` |
| `make model_transfer` | the model's code an eighth of a degree apart from -20 to 100 C at tt, ss and ff, fitted from block simulations |
| `make model_mismatch` | 200 fixed-seed samples of the core's shift (from `make mismatch`), the array's units and the comparator's offset on the model at tt, ss and ff |
| `make datasheet_plots` | the datasheet's transfer and error curves in `doc/`, from the model records and a whole sign-off run |
| `make flow` | the logic through the stock OpenROAD flow, as the sign-off's flow bench runs it |
| `make transfer` | the idealised transfer study and the transistor transfer sweep at tt, ss, ff, sf and fs, on the merged extraction |
| `make correction` | the fixed correction from the typical transfer points typed into `scripts/correction.py` |
| `make headroom` | VDS - VDsat of every core and array device at ss, -20 C and 1.595 V, and the room for MP3's drain |
| `make settling` | single array trials at ss, -20 C and 1.62 V against the half clock |
| `make gmid` | gm/ID tables of the 1.8 V devices |
| `make trim_step_off` | conversions near 27 C with the trim as searched and forced one step up and down, at tt, ss and ff, on the merged extraction |
| `make mismatch` | thirty fixed-seed mismatch samples of the core, array and outputs at tt, 1.8 V and eight temperatures, each array unit its own draw, with the mean, sigma and 3 sigma of the unclipped error at each temperature, the array's INL and DNL, and the core's shift for the model |
| `make supply_move` | the continuous crossing move for 1.62 to 1.98 V at -20 and 100 C at tt, ss and ff, in raw codes and in output LSB, on the merged extraction |
| `make sensitivity` | every core transistor shifted by its own VGS sigma, one at a time, and the error it leaves at -20 and 100 C after the trim |
| `make ripple_frequency` | the ripple bench at 3 and 27 MHz at tt, on the merged extraction |
| `make ctrl_smoke` | the logic wrapper in ngspice against a comparator stand-in with a known pattern |
| `make power_on` | the whole converter at tt with en high from the start and then dropped and raised, on the merged extraction |
| `make crossings` | the shortest bench of each block (core_zero, comp_staircase, trim_step, convert) at ss, -20 C, 1.62 V, at ff, 100 C, 1.62 V, and at both with R and C at their other corner, on the merged extraction |

## Layout of the repository

- `spice/`: the blocks, one subcircuit a file, with the reason for each size beside the device
- `rtl/`: the logic and its generated correction
- `model/`: the real-number model, its run harness and its fit
- `flow/`: the logic's OpenROAD flow configuration, constraints and script
- `benches/`: the benches of the sign-off rows, the logic bench and reset test, the power-on deck, and the logic wrapper that moves the trim for `make trim_step_off`
- `measure/`: the raw-file reader and the crossing, code, temperature, transfer and return-map measurements, with tests in `tests/`
- `scripts/`: the transfer study and sweep, the correction generator, gm/ID tables, the headroom, settling, mismatch, crossing, trim-step and power-on runs, the model records, the datasheet curves, and the kit's model header
- `layout/`: the drawings of the five analog blocks, their merged extraction, the implant check and the picture script
- `signoff/`: the sign-off configurations (the converter's rows, and the drawn blocks' DRC, LVS and rows), the locked limits (an unchanged copy) and the pending list
- `tests/faults/`: the planted faults, each a patch that the sign-off applies to a copy
- `doc/`: the datasheet with its curves, design notes, the design review table and the layout pictures
