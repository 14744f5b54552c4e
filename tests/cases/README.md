# Test cases

The raw files are written by ngspice from `rawfiles.sp` into build/test_cases at the start of every pytest run, because raw files are never committed.

| file | contents |
|---|---|
| dc_binary.raw, dc_ascii.raw | DC sweep of a 1k/1k divider, vin from 0 to 1.2 V in 0.1 V steps |
| ac_binary.raw, ac_ascii.raw | AC of the divider with 1 nF on its output, 1 kHz to 1 MHz |
| two_plots.raw, two_plots_ascii.raw | the DC and AC plots in one file |
| bus_tran.raw | valid and a 3-bit bus (b0 to b2) at 1.8 V, linearized to 20 ns steps |

The bus holds 5 from 0.5 us, valid rises at 1 us, and the bus changes to 6 at 3 us. Every edge takes 100 ns and starts on a sample, so a linear interpolation finds each crossing exactly.

`comparator_models.sp` holds behavioural stand-ins for the kit's inverter and buffer and for the comparator and offset trim. The comparator's output follows V(INA) - V(INB) less the trim and a set offset, and the trim moves the trip point by a set step a code, so the staircase and trim-step decks can be run with known answers.

`crossings_probe.sp` divides the supply by 1k over 3k, reads the temperature through a B source and drives 1 V into a kit `res_high_po`, so the crossings runner's supply, temperature and resistor corner can be checked against known answers. `crossings_broken.sp` holds a measure that can never succeed, which must fail the run.

`mismatch_stub.sp` stands in for the core and the steered array in the mismatch script's tests. VB rises by 1 mV a code, and a bit counts only when its A source is high and its B source low. VA falls by 1 mV a degree, so the crossing sits at code 166.5 at 27 C, 93.5 at 100 C and 213.5 at -20 C.

`typical_transfer.csv` is a fixed typical transfer (temperature, raw code in half units), the transistor sweep's crossings at tt of an earlier core, doubled from the eight-bit codes of that sweep. The correction, sweep and records tests read it in place of the design's own transfer, so their known answers do not move when the design's transfer is typed in again.

`implant_cases.py` writes one GDS of 1 x 1 um diffusions and taps with their implants, each with a known answer for the implant check (`layout/implant_check.py`): 0.125 um all round and 0.25 um pass, 0.12 um on a p diffusion's top edge fails psd.5a, an n tap flush with its implant on one edge and an n diffusion with 0.06 um on one edge fail nsd.5a, and a p diffusion butting an n tap passes. The test writes it into build/test_cases at every run.
