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

All figures are from the schematic at the typical corner (tt, 1.8 V, 27 C), from the run named beside each. The other corners have not been read yet; `signoff/pending` lists every row that is not met or not yet read, with its reason.

| row | figure | limit | run |
|---|---|---|---|
| convert_typical | 0.87 LSB (code 51, raw 131) | at most 8 LSB | `signoff sim signoff/canary_therm.toml convert --corner tt` |
| convert_valid | 1 (two codes 51 and 51) | at least 1 | the same run |
| supply_current | 19.7 uA | at most 60 uA | the same run (bench current shares the deck) |
| comparator_offset | 0.375 mV, no mismatch | at most 1.0 mV | `signoff sim ... comp_trim --corner tt --samples 0` |
| comparator_noise | 0.097 mV rms (stretch) | at most 0.3 mV rms | `signoff sim ... noise --corner tt` |
| first_code_time | 61.6 us | at most 150 us | `signoff sim ... startup --corner tt`, run before reltol=1e-4 was set |
| core_zero_start | 0.34 % | at most 1 % | `signoff sim ... core_zero --corner tt`, before reltol=1e-4 |
| core_ramp_start | 0.017 % | at most 1 % | `signoff sim ... core_ramp --corner tt`, before reltol=1e-4 |
| return_map, core_loop_gain | 1 equilibrium, gain 0.254, code 128 | 1; at most 0.9 | `signoff sim ... returnmap --corner tt`, before the PG pull-down |
| temp_error | not met: the transfer has 8.3 C of curvature | at most 3.0 C | transfer sweep, `make transfer` |

The transfer sweep (`make transfer`, core, array and start-up at fixed codes) gives at tt crossings at codes 94 and 222 at -20 and 100 C, 0.935 C per LSB, 0.096 to 0.099 mV per LSB and a VA - VB change of up to 0.68 mV for 1.595 to 2.005 V. The chosen pair and the three attempts are in `doc/design_notes.md`; the review findings and the test of each are in `doc/design_review.rst`.

The whole signoff run has not yet been timed. The estimate from single runs is well above the 90 CPU-minute budget: a convert run takes about 4.8 minutes at tt with reltol=1e-4.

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
