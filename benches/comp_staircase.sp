comparator decisions on a small staircase
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply
VS supply 0 {vdd}
RS supply feed 10
LS feed vdd 1n

* clocks
* clk rises at 0.5 us and every microsecond after; the latch clock is its complement
VCLK clock_source 0 PULSE({vdd} 0 0.5u 5n 5n 495n 1u)
XCK clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
XCL clk 0 0 vdd vdd latch_clock sky130_fd_sc_hd__inv_1

* straight inputs, trim code 32
VLOW low_source 0 0
VHIGH high_source 0 {vdd}
XBL low_source 0 0 vdd vdd low sky130_fd_sc_hd__buf_1
XBH high_source 0 0 vdd vdd high sky130_fd_sc_hd__buf_1

* comparator at 0.8 V common mode
* V(INA) - V(INB) steps through -1, +0.1, -0.1, +0.3, -0.3, +0.5, -0.5, +1, -0.1 and +0.1 mV,
* one level a cycle, changing at the rising edge of clk; the sources are the core's
* diode nodes, 150 kohm for the VA stack and 80 kohm for the VB diode
VA0 source_a0 0 PWL(
+ 0u 0.79950 1.495u 0.79950 1.5u 0.80005 2.495u 0.80005 2.5u 0.79995 3.495u 0.79995
+ 3.5u 0.80015 4.495u 0.80015 4.5u 0.79985 5.495u 0.79985 5.5u 0.80025 6.495u 0.80025
+ 6.5u 0.79975 7.495u 0.79975 7.5u 0.80050 8.495u 0.80050 8.5u 0.79995 9.495u 0.79995
+ 9.5u 0.80005 10.495u 0.80005)
VB0 source_b0 0 PWL(
+ 0u 0.80050 1.495u 0.80050 1.5u 0.79995 2.495u 0.79995 2.5u 0.80005 3.495u 0.80005
+ 3.5u 0.79985 4.495u 0.79985 4.5u 0.80015 5.495u 0.80015 5.5u 0.79975 6.495u 0.79975
+ 6.5u 0.80025 7.495u 0.80025 7.5u 0.79950 8.495u 0.79950 8.5u 0.80005 9.495u 0.80005
+ 9.5u 0.79995 10.495u 0.79995)
RA0 source_a0 ina0 150k
RB0 source_b0 inb0 80k
CA0 ina0 0 200f
CB0 inb0 0 200f
XC0 vdd 0 ina0 inb0 latch_clock low low trimp0 trimn0 bias0 comp0 0 comparator
XT0 vdd 0 low low low low low high trimp0 trimn0 bias0 offset_trim
XL0 comp0 0 0 vdd vdd load0 sky130_fd_sc_hd__buf_1

* comparator at 1.05 V common mode
* the same staircase
VA1 source_a1 0 PWL(
+ 0u 1.04950 1.495u 1.04950 1.5u 1.05005 2.495u 1.05005 2.5u 1.04995 3.495u 1.04995
+ 3.5u 1.05015 4.495u 1.05015 4.5u 1.04985 5.495u 1.04985 5.5u 1.05025 6.495u 1.05025
+ 6.5u 1.04975 7.495u 1.04975 7.5u 1.05050 8.495u 1.05050 8.5u 1.04995 9.495u 1.04995
+ 9.5u 1.05005 10.495u 1.05005)
VB1 source_b1 0 PWL(
+ 0u 1.05050 1.495u 1.05050 1.5u 1.04995 2.495u 1.04995 2.5u 1.05005 3.495u 1.05005
+ 3.5u 1.04985 4.495u 1.04985 4.5u 1.05015 5.495u 1.05015 5.5u 1.04975 6.495u 1.04975
+ 6.5u 1.05025 7.495u 1.05025 7.5u 1.04950 8.495u 1.04950 8.5u 1.05005 9.495u 1.05005
+ 9.5u 1.04995 10.495u 1.04995)
RA1 source_a1 ina1 150k
RB1 source_b1 inb1 80k
CA1 ina1 0 200f
CB1 inb1 0 200f
XC1 vdd 0 ina1 inb1 latch_clock low low trimp1 trimn1 bias1 comp1 0 comparator
XT1 vdd 0 low low low low low high trimp1 trimn1 bias1 offset_trim
XL1 comp1 0 0 vdd vdd load1 sky130_fd_sc_hd__buf_1

* comparator at 1.3 V common mode
* the same staircase
VA2 source_a2 0 PWL(
+ 0u 1.29950 1.495u 1.29950 1.5u 1.30005 2.495u 1.30005 2.5u 1.29995 3.495u 1.29995
+ 3.5u 1.30015 4.495u 1.30015 4.5u 1.29985 5.495u 1.29985 5.5u 1.30025 6.495u 1.30025
+ 6.5u 1.29975 7.495u 1.29975 7.5u 1.30050 8.495u 1.30050 8.5u 1.29995 9.495u 1.29995
+ 9.5u 1.30005 10.495u 1.30005)
VB2 source_b2 0 PWL(
+ 0u 1.30050 1.495u 1.30050 1.5u 1.29995 2.495u 1.29995 2.5u 1.30005 3.495u 1.30005
+ 3.5u 1.29985 4.495u 1.29985 4.5u 1.30015 5.495u 1.30015 5.5u 1.29975 6.495u 1.29975
+ 6.5u 1.30025 7.495u 1.30025 7.5u 1.29950 8.495u 1.29950 8.5u 1.30005 9.495u 1.30005
+ 9.5u 1.29995 10.495u 1.29995)
RA2 source_a2 ina2 150k
RB2 source_b2 inb2 80k
CA2 ina2 0 200f
CB2 inb2 0 200f
XC2 vdd 0 ina2 inb2 latch_clock low low trimp2 trimn2 bias2 comp2 0 comparator
XT2 vdd 0 low low low low low high trimp2 trimn2 bias2 offset_trim
XL2 comp2 0 0 vdd vdd load2 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(comp0) v(comp1) v(comp2)
tran 2n 10.5u
meas tran supply avg v(vdd) from=0.2u to=0.4u

* Count the decisions that are wrong or neither high nor low
* Each level is read 0.4 us after the latch has decided. The value is preset to mid-supply,
* because a failed measure keeps the old one, so a missing decision counts as wrong.
let errors = 0
foreach node comp0 comp1 comp2
  foreach when 2.4u 4.4u 6.4u 8.4u 10.4u
    let decision = supply / 2
    meas tran decision find v($node) at=$when
    if decision < 0.8 * supply
      let errors = errors + 1
      echo "wrong: $node at $when, expected high, read $&decision V"
    end
  end
  foreach when 1.4u 3.4u 5.4u 7.4u 9.4u
    let decision = supply / 2
    meas tran decision find v($node) at=$when
    if decision > 0.2 * supply
      let errors = errors + 1
      echo "wrong: $node at $when, expected low, read $&decision V"
    end
  end
end
echo "staircase_errors = $&errors"
.endc
.end
