comparator trim search
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @CTRL@

* comparator and trim
* Keep these two instances first, in the same order as in the measurement deck, so that a
* sample draws the same mismatch in both decks.
XC vdd 0 ina inb latch_clock swap short trimp trimn bias comp 0 comparator
XT vdd 0 t0 t1 t2 t3 t4 t5 trimp trimn bias offset_trim

* supply
VS supply 0 {vdd}
RS supply feed 10
LS feed vdd 1n

* inputs
VA source_a 0 @VCM@
VB source_b 0 @VCM@
RA source_a ina 150k
RB source_b inb 80k
CA ina 0 200f
CB inb 0 200f

* clocks and enable
* clk rises at 0.5 us and every microsecond after; the latch clock is its complement
VCLK clock_source 0 PULSE({vdd} 0 0.5u 5n 5n 495n 1u)
XCK clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
XCL clk 0 0 vdd vdd latch_clock sky130_fd_sc_hd__inv_1
VEN enable_source 0 PWL(0 {vdd} 1.2u {vdd} 1.205u 0)
XEN enable_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* search logic, offset input low
XCTRL vdd 0 clk en comp 0 0 0 0 0 0 0 0 0
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a0b a1b a2b a3b a4b a5b a6b a7b a8b
+ t0 t1 t2 t3 t4 t5 swap short pd pdb
+ code0 code1 code2 code3 code4 code5 code6
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 valid canary_therm_ctrl
XLOAD comp 0 0 vdd vdd comp_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(short) v(comp)
tran 10n @STOP@u
meas tran bit0 find v(t0) at=@READ@u
meas tran bit1 find v(t1) at=@READ@u
meas tran bit2 find v(t2) at=@READ@u
meas tran bit3 find v(t3) at=@READ@u
meas tran bit4 find v(t4) at=@READ@u
meas tran bit5 find v(t5) at=@READ@u
meas tran shorted find v(short) at=@READ@u
echo "level_bit0 = $&bit0"
echo "level_bit1 = $&bit1"
echo "level_bit2 = $&bit2"
echo "level_bit3 = $&bit3"
echo "level_bit4 = $&bit4"
echo "level_bit5 = $&bit5"
meas tran peak max v(short)
echo "level_short = $&shorted"
echo "short_peak = $&peak"
.endc
.end
