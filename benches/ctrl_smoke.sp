ctrl_smoke: search logic against a comparator stand-in

.include $ROOT/spice/canary_therm_ctrl.sp
.include $ROOT/benches/correction_table.inc

* Supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply feed 10
lsupply feed vdd 1n

* Clock and enable through kit inverters
* The clock source is inverted once, so clk rises at 0.5 us and every
* microsecond after. Enable rises at 3.2 us, between two clock edges.
vclock clock_source 0 pulse({vdd} 0 0.5u 5n 5n 495n 1u)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1
xlatch_clock clk 0 0 vdd vdd latch_clock sky130_fd_sc_hd__inv_1
venable enable_source 0 pwl(0 {vdd} 3.2u {vdd} 3.205u 0)
xenable enable_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* Offset 332 from tie cells
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1

* Logic under test
xctrl vdd 0 clk en comp
+ low low high high low low high low high
+ a0 a1 a2 a3 a4 a5 a6 a7 a8
+ a0b a1b a2b a3b a4b a5b a6b a7b a8b
+ t0 t1 t2 t3 t4 t5
+ swap short pd pdb
+ code0 code1 code2 code3 code4 code5 code6
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8
+ valid canary_therm_ctrl

* Crossing and input offset of the stand-in, in array codes
* Each pair of conversions has one crossing and both signs of the offset.
* A value changes at 90.25 us plus 18 us a conversion, after the last
* decision of one conversion and before the first of the next. The
* crossings give raw codes and output codes in which no two bits of a bus
* follow the same pattern, so a swap of any two bits changes a result.
vcrossing crossing 0 pwl(0 2.6
+ 126.25u 2.6 126.251u 255.6 162.25u 255.6 162.251u 179.6
+ 198.25u 179.6 198.251u 214.6 234.25u 214.6 234.251u 276.8
+ 270.25u 276.8 270.251u 0.5 288.25u 0.5 288.251u 511.5)
voffset input_offset 0 pwl(0 1.3
+ 108.25u 1.3 108.251u -1.3 126.25u -1.3 126.251u 1.3
+ 144.25u 1.3 144.251u -1.3 162.25u -1.3 162.251u 1.3
+ 180.25u 1.3 180.251u -1.3 198.25u -1.3 198.251u 1.3
+ 216.25u 1.3 216.251u -1.3 234.25u -1.3 234.251u 1.3
+ 252.25u 1.3 252.251u -1.3 270.25u -1.3 270.251u 0.3
+ 288.25u 0.3 288.251u -0.3)

* Comparator stand-in
* The output is high when VA - VB plus the offset is positive, and VB rises
* with the array code. Swapping the inputs turns the sign of VA - VB but not
* of the offset. With the inputs shorted the trim settles at 37.
* A kit flip-flop on the inverted clock holds each decision from the middle
* of the cycle, as the comparator's output latch does.
barray array_code 0 v = (v(a0)>{vdd/2}) + 2*(v(a1)>{vdd/2}) + 4*(v(a2)>{vdd/2})
+ + 8*(v(a3)>{vdd/2}) + 16*(v(a4)>{vdd/2}) + 32*(v(a5)>{vdd/2})
+ + 64*(v(a6)>{vdd/2}) + 128*(v(a7)>{vdd/2}) + 256*(v(a8)>{vdd/2})
btrim trim_code 0 v = (v(t0)>{vdd/2}) + 2*(v(t1)>{vdd/2}) + 4*(v(t2)>{vdd/2})
+ + 8*(v(t3)>{vdd/2}) + 16*(v(t4)>{vdd/2}) + 32*(v(t5)>{vdd/2})
bdecision decision 0 v = {vdd} * (v(short) > {vdd/2} ? (v(trim_code) < 37.5)
+ : (v(swap) > {vdd/2} ? (v(array_code) - v(crossing) + v(input_offset) > 0)
+ : (v(crossing) - v(array_code) + v(input_offset) > 0)))
xdecision latch_clock decision 0 0 vdd vdd comp sky130_fd_sc_hd__dfxtp_1

* Complements and results read back
bcomplement complement_code 0 v = (v(a0b)>{vdd/2}) + 2*(v(a1b)>{vdd/2}) + 4*(v(a2b)>{vdd/2})
+ + 8*(v(a3b)>{vdd/2}) + 16*(v(a4b)>{vdd/2}) + 32*(v(a5b)>{vdd/2})
+ + 64*(v(a6b)>{vdd/2}) + 128*(v(a7b)>{vdd/2}) + 256*(v(a8b)>{vdd/2})
braw raw_value 0 v = (v(raw0)>{vdd/2}) + 2*(v(raw1)>{vdd/2}) + 4*(v(raw2)>{vdd/2})
+ + 8*(v(raw3)>{vdd/2}) + 16*(v(raw4)>{vdd/2}) + 32*(v(raw5)>{vdd/2})
+ + 64*(v(raw6)>{vdd/2}) + 128*(v(raw7)>{vdd/2}) + 256*(v(raw8)>{vdd/2})
bcode code_value 0 v = (v(code0)>{vdd/2}) + 2*(v(code1)>{vdd/2}) + 4*(v(code2)>{vdd/2})
+ + 8*(v(code3)>{vdd/2}) + 16*(v(code4)>{vdd/2}) + 32*(v(code5)>{vdd/2})
+ + 64*(v(code6)>{vdd/2})
bvalid valid_value 0 v = v(valid) > {vdd/2}
boffset offset_value 0 v = (v(low)>{vdd/2}) + 2*(v(low)>{vdd/2}) + 4*(v(high)>{vdd/2})
+ + 8*(v(high)>{vdd/2}) + 16*(v(low)>{vdd/2}) + 32*(v(low)>{vdd/2})
+ + 64*(v(high)>{vdd/2}) + 128*(v(low)>{vdd/2}) + 256*(v(high)>{vdd/2})

* Expected code from the generated correction table
bdistance distance 0 v = v(raw_value) - v(offset_value)
xtable distance table_code correction_table

.control
set num_threads=1
save array_code trim_code complement_code raw_value code_value valid_value table_code
+ crossing input_offset v(en) v(swap) v(pd) v(pdb)
tran 5n 318u

* Check that en low clears the outputs
meas tran reset_peak max v(raw_value) from=0 to=3u
meas tran reset_code_peak max v(code_value) from=0 to=3u
meas tran reset_valid_peak max v(valid_value) from=0 to=3u
let reset_error = reset_peak + reset_code_peak + reset_valid_peak

* Time the first code and the conversions
meas tran en_at when v(en)=0.9 rise=1
meas tran valid_at when v(valid_value)=0.5 rise=1
meas tran swap_first when v(swap)=0.9 fall=1
meas tran swap_last when v(swap)=0.9 fall=12
let first_code_us = (valid_at - en_at) / 1u
let first_code_clocks = floor(first_code_us) + 1
let conversion_clocks = floor((swap_last - swap_first) / 11 / 1u + 0.5)

* Check the power-down in both polarities
* en rises at 3.2 us, so the synchronised enable releases the switches at the
* edge of 4.5 us, the second after it
let power_down_error = 0
foreach when 2u 4.2u 4.7u 314u
  meas tran pd_read find v(pd) at=$when
  meas tran pdb_read find v(pdb) at=$when
  let pd_expected = {vdd} * ($when < 4.5u)
  if abs(pd_read - pd_expected) > 0.1 * {vdd} | abs(pdb_read - ({vdd} - pd_expected)) > 0.1 * {vdd}
    let power_down_error = power_down_error + 1
    echo "power-down at $when: pd $&pd_read pdb $&pdb_read"
  end
end

* Read the trials of the straight search of conversion 2
* It starts at 126.5 us on the mid-code, and its stand-in keeps a trial while
* the code is below 256.9, so each later trial adds one lower bit to 256.
compose expected_trials values 256 384 320 288 272 264 260 258 257
let array_error = 0
let trial = 0
repeat 9
  let trial_at = 126.75u + 1u * trial
  meas tran trial_read find v(array_code) at=$&trial_at
  let trial_read = floor(trial_read + 0.5)
  let expected = expected_trials[trial]
  let array_error = max(array_error, abs(trial_read - expected))
  echo "trial $&trial: array $&trial_read expected $&expected"
  let trial = trial + 1
end

* Read each conversion's stand-in while it runs and its result 9 us after
* The expected raw code is the rounded mean of the straight result,
* floor(crossing + offset), and the swapped one, floor(crossing - offset),
* each clipped to 0 and 511.
compose expected_raw values 2 2 255 255 179 179 214 214 277 277 0 511
let raw_error = 0
let code_error = 0
let conversion = 0
repeat 12
  let running_at = 99.5u + 18u * conversion
  let result_at = running_at + 18u
  meas tran crossing_read find v(crossing) at=$&running_at
  meas tran offset_read find v(input_offset) at=$&running_at
  meas tran raw_read find v(raw_value) at=$&result_at
  meas tran code_read find v(code_value) at=$&result_at
  meas tran table_read find v(table_code) at=$&result_at
  let raw_read = floor(raw_read + 0.5)
  let code_read = floor(code_read + 0.5)
  let table_read = floor(table_read + 0.5)
  let expected = expected_raw[conversion]
  let raw_error = max(raw_error, abs(raw_read - expected))
  let code_error = max(code_error, abs(code_read - table_read))
  echo "conversion $&conversion: crossing $&crossing_read offset $&offset_read raw $&raw_read expected $&expected code $&code_read table $&table_read"
  let conversion = conversion + 1
end

* Report the figures
let last = length(time) - 1
let trim = trim_code[last]
let valid = valid_value[last]
let trim_error = abs(trim - 37)
let complement_error = abs(array_code[last] + complement_code[last] - 511)
echo "raw_error = $&raw_error"
echo "code_error = $&code_error"
echo "array_error = $&array_error"
echo "trim = $&trim"
echo "trim_error = $&trim_error"
echo "valid = $&valid"
echo "reset_error = $&reset_error"
echo "complement_error = $&complement_error"
echo "power_down_error = $&power_down_error"
echo "conversion_clocks = $&conversion_clocks"
echo "first_code_us = $&first_code_us"
echo "first_code_clocks = $&first_code_clocks"
.endc
.end
