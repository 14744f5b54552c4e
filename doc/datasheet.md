# canary-therm datasheet

canary-therm is a direct temperature-to-digital converter for a SKY130 microcontroller die. It converts the die temperature from -20 to 100 C into a 7-bit code of 0.9375 C per LSB, from the 1.62 to 1.98 V supply that it shares with the CPU's logic, with no voltage reference and no ADC. A threshold-referenced core sets a current, a common-centroid PMOS array steers copies of it into a diode, and a successive-approximation search finds the array code at which that diode's voltage crosses the core's weak-inversion stack. A one-point trim at 27 C and a fixed correction turn the search result into the code.

Every figure below names the run that made it and says where it comes from:
- **extracted**: the core and the mirror array simulated from their drawn layout (merged extraction, capacitance only), with the start-up, comparator, trim, top and logic wrapper on the schematic;
- **schematic**: every block on the schematic;
- **model**: the real-number SystemVerilog model, fitted at each corner from block simulations of the extracted core and array and the schematic comparator.

"CI run" is the whole `signoff run` of `.ci/run` on a clean clone of commit 3f71da0, and "records" are `make model_transfer` and `make model_mismatch` on the same blocks. Errors are read through the fixed correction without clipping at codes 0 and 127, with the figure of the clipped code beside them where it differs.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the CPU's logic |
| clk | in | 1 MHz conversion clock |
| en | in | high to convert; low resets the logic and clears code, raw and valid |
| offset[7:0] | in | the part's raw code at 27 C, from its one-point trim; 160 is the typical value |
| code[6:0] | out | (T + 20 C) / 0.9375 C, clipped to 0 and 127 |
| raw[7:0] | out | the search result before the trim and correction; it falls as temperature rises |
| valid | out | high once a code is ready, low while en is low |

## Sequence and timing

You must hold en low while VDD rises and until VDD is within its range, for example from a CPU register that the die's power-on reset clears, because en is the logic's only reset. After en rises, the logic waits two synchroniser edges and 16 settle cycles, searches the comparator's 6-bit offset trim with its inputs shorted in 6 clocks, and then converts every 16 clocks: a straight and a swapped 8-bit search, whose rounded-up mean is raw. The first code is valid on the 40th rising clock edge after en, and a new code follows every 16 clocks. If en falls, valid, code and raw clear at once, and the sequence starts again when en rises.

| figure | value | source |
|---|---|---|
| first code after en | on the 40th rising clock edge | logic bench (`sar`, model) |
| first code after a 1 us supply ramp reaches 1.62 V | 38.6 us (tt), 38.5 us (ss_cold), 38.7 us (ff_hot); at most 150 us | first_code_time, CI run, extracted |
| conversion time | 16 clocks, 16 us | logic bench (model) |

## Transfer

![transfer](transfer.png)

The left plot shows the raw code of the model at every degree (lines, records) and of the transistors at the eight temperatures of the sweep (dots, CI run, extracted). The right plot shows the output code after the one-point trim at 27 C (records, model). The model agrees with the transistors within one LSB of the code at the seven temperatures at every corner (model_agreement: 1, 1 and 1 LSB at tt, ss_cold and ff_hot, CI run, model against extracted), and its raw codes within one code.

| corner | raw code at -20, 27 and 100 C | source |
|---|---|---|
| tt, 1.8 V | 198, 160, 60 | sweep, CI run, extracted |
| ss, 1.62 V | 201, 162, 60 | sweep, CI run, extracted |
| ff, 1.98 V | 196, 158, 58 | sweep, CI run, extracted |

The raw code moves about 1.4 C a code near -20 C, about 1.0 C a code near 27 C and 0.55 C a code near 100 C, so where it moves more than an output LSB a code some output codes are never reached: 25, 24 and 23 of the 128 codes at tt, ss and ff (records, model). No code moves by more than two between adjacent degrees.

## Error after the trim

![error](error.png)

The plot shows the reading error, code times 0.9375 C minus 20 C against the true temperature, at every degree inside the code range (records, model). The dotted lines are the specification's 3.0 C.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| largest error at -20, 0, 20, 40, 60, 80 and 100 C (temp_error, at most 3.0 C) | 0.94 C | 0.94 C | 0.62 C (0.94 C clipped) | CI run, extracted |
| largest error at every degree from -20 to 100 C | 1.12 C | 1.50 C | 1.75 C | records, model |
| largest error over 200 mismatch samples of the array's units and the comparator's offset | 1.25 C | 2.81 C (2.19 C clipped) | 1.88 C | records, model |
| samples within 2.0 C | 100 % | 99.5 % | 100 % | records, model |
| 3 sigma of the error over 30 transistor samples of the core and the array (tt, 1.8 V), at -20 and 100 C | 1.47 C, 2.18 C | | | `make mismatch`, schematic |

The mismatch record draws each bit's error from a unit sigma of 1.45 % (`make mismatch`, schematic) and the comparator's offset before the trim from a sigma of 7.66 trim steps (the spread of the searched trim code over the 30 samples of comparator_offset, CI run). It leaves out the core's own mismatch, which moves the ratio at the crossing and which the one-point trim leaves as a slope error. Over 30 transistor samples at tt, with every array unit and every finger of MN2 its own draw, the worst sample reads 1.88 C, clipped or not, and 3 sigma reaches 2.18 C at 100 C, against 2.0 C for the population that the design aims at (`make mismatch`, schematic, commit 6f4f41d).

## Supply, ripple and current

| figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|
| raw code change from 1.62 to 1.98 V, at -20 and 100 C | 0, 0 | 1, 0 | 0, 0 | at most 1 LSB | supply_code_change, CI run, extracted |
| continuous crossing move from 1.62 to 1.98 V at -20 C, in output LSB through the correction | 0.72 LSB | 0.89 LSB | 0.59 LSB | | `make supply_move`, extracted |
| mean raw code shift under 50 mV, 10 MHz ripple with 5 ns edges | 0.125 | 0 | 0.25 | at most 1 LSB | ripple_code_shift, CI run, extracted |
| the same in output LSB, through the correction's local slope | 0.14 LSB | 0 LSB | 0.15 LSB | at most 1 LSB | arithmetic on the CI run's codes |
| supply current over a conversion | 30.2 uA | | | at most 60 uA | supply_current, CI run, extracted |

The supply and ripple rows compare raw codes. Near -20 C one raw code is one or two output codes, so the continuous move is given in output LSB beside them, and it is 0.59 to 0.89 output LSB. The continuous move at 100 C is at most 0.006 raw code. The analog blocks have no power-down input, so they draw their current whenever VDD is up.

## Comparator

| figure | value | source |
|---|---|---|
| offset after the trim search, 30 mismatch samples at tt | at most 0.625 mV (1.0 mV limit) | comparator_offset, CI run, schematic |
| input-referred noise, an estimate from .noise | 0.119 to 0.149 mV rms | comparator_noise, CI run, schematic |
| trim step | 0.42 (ss), 0.52 (tt), 0.63 (ff) mV | records, schematic comparator |

## Area and layout

| block | size | area | source |
|---|---|---|---|
| core | 169.03 x 106.25 um | 17,959 um2 | `make layout`, CI run |
| mirror array | 308.79 x 153.13 um | 47,286 um2 | `make layout`, CI run |
| search logic, placed and routed | 472 cells, 10,370 um2 of core at 35 % utilisation | stock OpenROAD flow, CI run |

![core](core_layout.png)

![mirror array](mirror_array_layout.png)

The start-up, comparator and trim are not drawn yet. Both drawn blocks pass DRC in KLayout and Magic and LVS in netgen, and the routed logic has no routing violation and a worst slack of 0.30 ns at ss_100C_1v60 and 0.08 ns at ff_n40C_1v95 with a 5 % derate (CI run).
