# canary-therm

canary-therm is a direct temperature-to-digital converter IP for a SKY130 microcontroller die. It gives a 7-bit code of about 0.94 C per LSB over -20 to 100 C from the 1.62 to 1.98 V supply that it shares with the CPU's logic, with no voltage reference and no ADC. A self-biased inverse-Widlar core sets two voltages, VA and VB, whose difference crosses zero at a mirror ratio that depends on temperature; a successive-approximation search of a binary-weighted PMOS mirror array finds that ratio. A comparator with an offset trim, searched at power-up with its inputs shorted, makes each decision, and every conversion is a straight and a swapped search whose rounded mean is the raw code.

This is a first cut on transistors at the typical corner. Nothing is drawn yet; every figure below comes from the schematic.

## Block diagram

```
                VDD (1.62 to 1.98 V, through the source impedance)
                 |
   +-------------+----------------+---------------------------+
   |             |                |                           |
 startup ---> core (MN1, MN5, MN2, MP4) ---PG---> mirror_array (fixed bank + 8 bits)
 (PG pull-down,  |  VA (stack node)               |  255 units, switched at the gates
  injector)      |  VB (copy MPB -> lvt diode)    |
                 v                                v
             comparator: input switches (straight, swapped, shorted)
                         preamplifier + offset_trim (6 bits, 32 = zero)
                         StrongARM latch + output latch
                 |
                 v  comp
             canary_therm_ctrl (SystemVerilog): settle, trim search,
             two 8-bit searches a conversion, raw = rounded mean,
             code = clip(raw - offset, 0, 127), valid
                 |
   clk, en, offset[7:0] in        code[6:0], raw[7:0], valid out
```

| file | block |
|---|---|
| `spice/core.sp` | core: MN1 on MN5, MN2, loop diode MP4, copy MPB with cascode, VB diode |
| `spice/mirror_array.sp` | fixed bank of 302 fingers and bits of 1 to 128 fingers, gate switches |
| `spice/startup.sp` | start-up: sense, injector into the stack node, PG pull-down |
| `spice/comparator.sp` | input switches, preamplifier, StrongARM latch, output latch |
| `spice/offset_trim.sp` | 6-bit current trim into the preamplifier outputs |
| `spice/canary_therm.sp` | the top, with kit buffers and MOS decoupling |
| `rtl/canary_therm_ctrl.sv` | the search logic; `rtl/canary_therm_cosim.sv` wraps it for d_cosim |

## Results

All figures are from the schematic. The corner figures come from the first whole `signoff run`, in `.ci/run` on a clean clone of commit a7e19d1 (8 cores); the run named beside a figure made it. `signoff/pending` lists every row that is not met or not yet read, with its reason.

| row | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|
| convert_typical | 0.87 LSB (code 51, raw 131) | (tt only) | (tt only) | at most 8 LSB | convert |
| convert_valid | 1 (51, 51) | 1 (127, 127; raw 230) | 1 (29, 29; raw 109) | at least 1 | convert |
| supply_current | 19.7 uA | (tt only) | (tt only) | at most 60 uA | current |
| first_code_time | 61.6 us | 61.5 us | 61.7 us | at most 150 us | startup |
| core_ramp_start | 9.3e-5 % | 2.3e-4 % | 4.3e-5 % | at most 1 % | core_ramp |
| core_zero_start | 9.3e-5 % | not read | not read | at most 1 % | core_zero voided in the CI run (an initial condition on a removed node); `signoff sim ... core_zero --corner tt` after the fix |
| return_map, codes 0, 128, 255 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | exactly 1 | returnmap |
| core_loop_gain, codes 0, 128, 255 | 0.254, 0.248, 0.247 | 0.212, 0.208, 0.204 | 0.323, 0.313, 0.306 | at most 0.9 | returnmap |
| supply_code_change, -20 and 100 C | 1, 0 LSB | 8, 0 LSB | 1, 0 LSB | at most 1 LSB | supply |
| ripple_code_shift | 3 to 7 LSB over the three corners, largest at ff_hot | | | at most 1 LSB | ripple |
| comparator_offset, 30 samples | largest 0.625 mV | | | at most 1.0 mV | comp_trim (samples at tt) |
| comparator_noise (stretch) | 0.097 mV rms | | | at most 0.3 mV rms | `signoff sim ... noise --corner tt` |
| temp_error | 12.2 C (raw 94 at -20 C to 222 at 100 C, 131 at 27 C, margin 33) | not read | not read | at most 3.0 C | `signoff sim ... sweep --corner tt`, after the vector-name fix |

At ss_cold and ff_hot the code clips (127 and 0 at some temperatures), because the chosen transfer pair moves the crossing by about 100 codes between corners; those figures say little about the supply until the transfer is fixed. The sweep command stopped at every corner in that run on a misnamed vector (design notes); the sweep was then run at tt alone.

The transfer sweep (`make transfer`, core, array and start-up at fixed codes) gives at tt crossings at codes 94 and 222 at -20 and 100 C, 0.935 C per LSB, 0.096 to 0.099 mV per LSB, 8.3 C of curvature after the best line and a VA - VB change of up to 0.68 mV for 1.595 to 2.005 V. The chosen pair and the three attempts are in `doc/design_notes.md`; the review findings and the test of each are in `doc/design_review.rst`.

The whole signoff run in `.ci/run` on a clean clone of commit a7e19d1 took 72 minutes of wall time and 369 CPU-minutes (user time of the whole CI run, 8 cores), against the 90 CPU-minute budget (pending: ci_time). Its verdict was SIGNOFF OPEN and `.ci/run` exited 0. The sweep and core_zero fixes of the next commits were run only at tt with `signoff sim`, not in a whole run.

## Set-up and use

This project needs `signoff`, the sign-off command of this workplace, on PATH, with ngspice 45, Icarus Verilog, Yosys and the SKY130 kit under `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, one command runs a typical conversion and prints the code:

    make convert

and one passes the tests, as `.ci/run` does: it builds the logic, checks that it synthesises, runs the measurement tests and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`:

    make test

`.ci/run` installs the Debian packages that these use (make, python3-numpy, python3-pytest) and then calls `make test`.

## Layout of the repository

- `spice/`: the blocks, one subcircuit a file, with the reason for each size beside the device
- `rtl/`: the logic
- `benches/`: one bench for each row of the sign-off limits
- `measure/`: the raw-file reader and the code, crossing, temperature and return-map measurements, with tests in `tests/`
- `scripts/`: gm/ID tables (`make gmid`), the transfer sweep (`make transfer`) and the kit's model header
- `signoff/`: the sign-off configuration, the locked limits (an unchanged copy) and the pending list
- `doc/`: design notes and the design review table
