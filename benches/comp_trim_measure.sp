comparator trip point with the trim code held
.include @HEADER@
.include @NETLIST@
.include @KIT@

* comparator and trim
* Keep these two instances first, in the same order as in the search deck, so that a
* sample draws the same mismatch in both decks.
XC vdd 0 ina inb latch_clock swap short trimp trimn bias comp 0 comparator
XT vdd 0 t0 t1 t2 t3 t4 t5 trimp trimn bias offset_trim

* supply
VS supply 0 {vdd}
RS supply feed 10
LS feed vdd 1n

* inputs
* a rising staircase of V(INA) - V(INB), one level a cycle, changing while the latch resets
VA source_a 0 PWL(@STAIR_A@)
VB source_b 0 PWL(@STAIR_B@)
RA source_a ina 150k
RB source_b inb 80k
CA ina 0 200f
CB inb 0 200f

* clocks
VCLK clock_source 0 PULSE({vdd} 0 0.5u 5n 5n 495n 1u)
XCK clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
XCL clk 0 0 vdd vdd latch_clock sky130_fd_sc_hd__inv_1

* held trim code, straight inputs
@CODE_SOURCES@
VLOW low_source 0 0
XSW low_source 0 0 vdd vdd swap sky130_fd_sc_hd__buf_1
XSH low_source 0 0 vdd vdd short sky130_fd_sc_hd__buf_1
XLOAD comp 0 0 vdd vdd comp_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(comp)
tran 10n @STOP@u
@MEASURES@
.endc
.end
