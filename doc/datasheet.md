# canary-therm datasheet

canary-therm is a direct temperature-to-digital converter for a SKY130 microcontroller die. It converts the die temperature from -20 to 100 C into a 7-bit code of 0.9375 C per LSB, from the 1.62 to 1.98 V supply that it shares with the CPU's logic, with no voltage reference and no ADC. A threshold-referenced core sets a current, a common-centroid PMOS array steers copies of it into a diode, and a 9-bit successive-approximation search finds the array code, in half units, at which that diode's voltage crosses the core's weak-inversion stack. A one-point trim at 27 C and a fixed correction turn the search result into the code.

Every figure below names the run that made it and says where it comes from:
- **extracted**: every analog block (core, mirror array, start-up, comparator and offset trim) simulated from its drawn layout (merged extraction, capacitance only), with the top's decoupling, wires and logic wrapper on the schematic;
- **schematic**: every block on the schematic;
- **model**: the real-number SystemVerilog model, fitted at each corner from block simulations of the extracted core and array and the schematic comparator.

"CI run" is the whole `signoff run` of `.ci/run` on a clean clone of commit ddab207, and "records" are `make model_transfer` and `make model_mismatch` on the blocks of commit 37a7778, which that commit holds unchanged. Errors are read through the fixed correction without clipping at codes 0 and 127, with the figure of the clipped code beside them where it differs.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the CPU's logic |
| clk | in | 1 MHz conversion clock |
| en | in | high to convert; low resets the logic, clears code, raw and valid, and powers the analog blocks down |
| offset[8:0] | in | the part's raw code at 27 C, from its one-point trim; 320 is the typical value |
| code[6:0] | out | (T + 20 C) / 0.9375 C, clipped to 0 and 127 |
| raw[8:0] | out | the search result in half units of the array, before the trim and correction; it falls as temperature rises |
| valid | out | high once a code is ready, low while en is low |

## Sequence and timing

You must hold en low while VDD rises and until VDD is within its range, for example from a CPU register that the die's power-on reset clears, because en is the logic's only reset. While en is low the core, the array, the start-up and the comparator's bias are switched off, and clk may run or stop. After en rises, the logic releases the power-down on its second synchroniser edge, waits 80 settle cycles while the core restarts from zero current, searches the comparator's 6-bit offset trim with its inputs shorted in 6 clocks, and then converts every 18 clocks: a straight and a swapped 9-bit search, whose rounded-up mean is raw. The first code is valid on the 106th rising clock edge after en, and a new code follows every 18 clocks. If en falls, valid, code and raw clear and the analog blocks power down at once, and the sequence starts again when en rises. To read the temperature now and then, raise en, wait for valid, read code and drop en.

| figure | value | source |
|---|---|---|
| first code after en | on the 106th rising clock edge | logic bench (`sar`, model) |
| first code after en rises from 1 ms of power-down | 105.3 us at ss_cold and ff_hot, and at tt in the CI run of commit ddab207; at most 150 us | restart_time, CI run, extracted |
| first code after a 1 us supply ramp reaches 1.62 V | 104.6 us (tt), 104.5 us (ss_cold), 104.7 us (ff_hot); at most 150 us | first_code_time, CI run, extracted |
| conversion time | 18 clocks, 18 us | logic bench (model) |

## Transfer

![transfer](transfer.png)

The left plot shows the raw code of the model an eighth of a degree apart (lines, records) and of the transistors at the eight temperatures of the sweep (dots, CI run, extracted). The right plot shows the output code after the one-point trim at 27 C (records, model). The model agrees with the transistors within one LSB of the code at the seven temperatures at every corner (model_agreement: 1, 1 and 1 LSB at tt, ss_cold and ff_hot, CI run, model against extracted).

| corner | raw code at -20, 27 and 100 C | source |
|---|---|---|
| tt, 1.8 V | 397, 320, 120 | sweep, CI run, extracted |
| ss, 1.62 V | 402, 324, 120 | sweep, CI run, extracted |
| ff, 1.98 V | 392, 316, 116 | sweep, CI run, extracted |

The raw code moves about 0.72 C a code near -20 C, 0.52 C near 27 C and 0.29 C near 100 C, so every output code from -20 to 100 C is reached at tt, ss and ff, and at sf and fs (records, model, an eighth of a degree apart). The raw code stays at least 88 codes from either end of 0 to 511 at tt, ss, ff, sf and fs (`make transfer`, extracted), and one raw code is 0.47 to 0.58 mV of VB there.

## Error after the trim

![error](error.png)

The plot shows the reading error, code times 0.9375 C minus 20 C against the true temperature, an eighth of a degree apart inside the code range (records, model). The dotted lines are the specification's 3.0 C.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| largest error at -20, 0, 20, 40, 60, 80 and 100 C (temp_error, at most 3.0 C) | 1.56 C at 80 C (1.56 C clipped) | 0.94 C | 0.94 C | CI run, extracted |
| largest error from -20 to 100 C, an eighth of a degree apart | 0.88 C (0.94 C clipped) | 1.44 C (1.19 C clipped) | 1.12 C | records, model |
| largest error of ten mismatch samples of the core, array and start-up (batch_error, the project's own row, each within 3.0 C) | 1.88 C | | | CI run, extracted, ideal comparator |
| 3 sigma of the error over 200 mismatch samples of the core, the array's units and the comparator's offset | 1.92 C (1.57 C clipped) | 2.02 C (1.44 C clipped) | 2.26 C (1.45 C clipped) | records, model |
| largest error over the same samples | 2.81 C (1.56 C clipped) | 2.81 C (1.56 C clipped) | 1.88 C | records, model |
| samples within 2.0 C | 99.5 % | 97.0 % | 100 % | records, model |
| 3 sigma of the error over 30 transistor samples of the core and the array (tt, 1.8 V), at -20 and 100 C | 1.60 C, 2.04 C (largest 1.76 C clipped, at 80 C) | | | `make mismatch`, schematic |

The mismatch record draws each bit's error from a unit sigma of 1.45 %, the comparator's offset before the trim from a sigma of 7.66 trim steps (the spread of the searched trim code over the 30 samples of comparator_offset), and the core's own shift at each temperature from a normal population with the mean and covariance of the 30 transistor samples of `make mismatch` (tt, schematic): a sigma of 2.51 raw codes at -20 C, 2.13 at 27 C and 1.15 at 100 C, with the array's INL at each crossing taken out. That population is applied at every corner. Over the 30 transistor samples themselves the worst sample reads 1.88 C unclipped and 1.25 C clipped, and 3 sigma reaches 2.04 C at 100 C, against 2.0 C for the population that the design aims at. The array alone shows an INL of at most 0.95 raw code and a DNL of at most 1.30 raw code (half units, 0.3 to 0.7 C a code) over those samples.

## Supply, ripple and current

| figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| largest output-code change that the supply can cause from 1.62 to 1.98 V, at -20 and 100 C | 1, 1 LSB | 2, 1 LSB | 1, 1 LSB | at most 1 LSB | supply_code_change, CI run, extracted |
| continuous crossing move from 1.62 to 1.98 V at -20 C | 0.93 raw code | 1.14 raw code | 0.77 raw code | | supply bench, CI run, extracted |
| the whole converter's own change of the code at -20 C | 1 (raw 1) | 0 (raw 2) | 2 (raw 2) | | supply bench, CI run, extracted |
| mean code shift under 50 mV, 10 MHz ripple with 5 ns edges, in output LSB | 0.00 LSB | 0.00 LSB | 0.23 LSB | at most 1 LSB | ripple_code_shift, CI run, extracted |
| supply current over a conversion | 30.2 uA | | | at most 60 uA | supply_current, CI run, extracted |
| supply current with en low, clk running | 0.0050 uA (en low from the start, 40 to 60 us; 0.0029 uA after 1 ms in the CI run of commit ddab207) | 0.0011 uA | 0.58 uA | at most 0.1 uA at tt (power_down_current, the project's own row) | power bench (tt) and restart bench, CI run, extracted |
| mean supply current at one reading a millisecond, en dropped after each first code | 3.17 uA (CI run of commit ddab207) | 3.92 uA | 2.48 uA | | restart bench, CI run, extracted |

The supply row's figure is the largest change of the output code that the crossing's move on op-points can cause wherever the crossing sits inside a raw code: the move is rounded up to whole raw codes and read through the fixed correction near where the part reads. At ss_cold and -20 C the crossing moves 1.14 raw codes, which rounds up to two, and two raw codes there can move the output by two codes, so that row misses its limit. The whole converter's own conversions are printed beside it: at ss_cold the default offset holds the code at 0, and at ff_hot the rounded mean of the two searches adds a raw code to the move. At 100 C every move is under 0.02 raw code, which still rounds up to one. The ripple figure reads the mean shift of the raw code through the correction's local slope where the part reads. The ripple's shift at other frequencies at tt was a mean of 0.07 output LSB at 3 MHz and at 27 MHz on the blocks of commit d14e725, with the start-up, comparator and trim on the schematic (`make ripple_frequency`); it was not run on this revision. The power-down current is that of the whole IP, its kit drivers included, over the last 44 us of a millisecond with en low, and most of it at ff_hot is the kit cells' leakage. The mean current at one reading a millisecond adds one start's charge, 105 us of restart, trim search and first conversion, to the rest of the millisecond in power-down.

## Comparator

| figure | value | source |
|---|---|---|
| offset after the trim search, 30 mismatch samples at tt | at most 0.625 mV (1.0 mV limit), about 1.3 raw codes of 0.47 to 0.58 mV | comparator_offset, CI run, extracted |
| input-referred noise, an estimate from .noise | 0.095 to 0.128 mV rms, about a quarter of a raw code | comparator_noise, CI run, extracted |
| trim step | 0.45 (ss_cold), 0.52 (tt), 0.63 (ff_hot) mV | trim_step_size, CI run of the layout configuration, extracted |
| mean code move with the trim one step off, eight temperatures a raw code apart from 27 C | 0.28 (tt), 0.14 (ss), 0.07 (ff) output LSB | `make trim_step_off`, extracted |

The straight and the swapped search see the residual offset with opposite signs, so their rounded mean, raw, cancels it to within a raw code.

## Area and layout

| block | size | area | source |
|---|---|---|---|
| core | 169.03 x 106.25 um | 17,959 um2 | `make layout`, CI run |
| mirror array | 309.79 x 153.13 um | 47,439 um2 | `make layout`, CI run |
| start-up | 23.09 x 19.77 um | 456 um2 | `make layout`, CI run |
| comparator | 70.41 x 49.01 um | 3,451 um2 | `make layout`, CI run |
| offset trim | 150.25 x 44.25 um | 6,648 um2 | `make layout`, CI run |
| all five analog blocks | | 75,953 um2 | sum of the above |
| search logic, placed and routed | 591 cells, 12,722 um2 of core | | stock OpenROAD flow, CI run |

The total leaves out the top's 18 pF of MOS decoupling (2,350 um2 of gate) and the wires between the blocks, which are not drawn. The top's two MIM plates sit over the core's devices.

![core](core_layout.png)

![mirror array](mirror_array_layout.png)

![start-up](startup_layout.png)

![comparator](comparator_layout.png)

![offset trim](offset_trim_layout.png)

Every drawn block passes DRC in KLayout and Magic and LVS in netgen, and the routed logic has no routing violation and a worst slack of 0.330 ns at ss_100C_1v60 and 0.095 ns at ff_n40C_1v95 with a 5 % derate (CI run).

Every drawn block also meets the implant enclosure rules psd.5a and nsd.5a (0.125 um), which the project checks with its own KLayout script because the kit's KLayout deck does not hold them: no violation in any of the five drawn blocks (`make implant` in the clean-clone `.ci/run` of commit 67f8319).
