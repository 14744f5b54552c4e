ripple: eight conversions, then eight more with supply ripple, run by benches/ripple.py

* The bench starts from the operating point and runs the logic built with two settle cycles and
* the power-down held off, so valid rises at 29.5 us at every corner; it prints no figure when not

.include ../spice/canary_therm.sp

* supply through its source impedance, with the ripple in series
* 50 mV peak-to-peak at 10 MHz with 5 ns edges, centred on vdd from 155.3 us, 0.2 us before the
* ninth conversion begins
vcentre ripple0 0 pulse(0 -25m 155.3u 5n 5n 200u 400u 1)
* Step the ripple's phase by an eighth of its period from one conversion to the next, so the
* eight conversions see eight phases. Each train covers one conversion of 18 us.
vphase0 ripple1 ripple0 pulse(0 50m {155.3u + 0*12.5n} 5n 5n 45n 100n 180)
vphase1 ripple2 ripple1 pulse(0 50m {173.3u + 1*12.5n} 5n 5n 45n 100n 180)
vphase2 ripple3 ripple2 pulse(0 50m {191.3u + 2*12.5n} 5n 5n 45n 100n 180)
vphase3 ripple4 ripple3 pulse(0 50m {209.3u + 3*12.5n} 5n 5n 45n 100n 180)
vphase4 ripple5 ripple4 pulse(0 50m {227.3u + 4*12.5n} 5n 5n 45n 100n 180)
vphase5 ripple6 ripple5 pulse(0 50m {245.3u + 5*12.5n} 5n 5n 45n 100n 180)
vphase6 ripple7 ripple6 pulse(0 50m {263.3u + 6*12.5n} 5n 5n 45n 100n 180)
vphase7 ripple8 ripple7 pulse(0 50m {281.3u + 7*12.5n} 5n 5n 45n 100n 180)
vsupply supply ripple8 {vdd}
rsupply supply feed 10
lsupply feed vdd 1n

* clock and enable through kit inverters
* clk rises at 1.5 us and every microsecond after, enable at 2.2 us
vclock clock_source 0 pulse({vdd} 0 0.5u 5n 5n 495n 1u)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
venable enable_source 0 pwl(0 {vdd} 2.2u {vdd} 2.205u 0)
xenable enable_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* default offset 320, the typical raw code at 27 C, from tie cells
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1

xdut vdd 0 clk en low low low low low low high low high
+ code0 code1 code2 code3 code4 code5 code6
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 valid canary_therm

* result readers on the bench side
bcode code_value 0 v = (v(code0)>{vdd/2}) + 2*(v(code1)>{vdd/2}) + 4*(v(code2)>{vdd/2})
+ + 8*(v(code3)>{vdd/2}) + 16*(v(code4)>{vdd/2}) + 32*(v(code5)>{vdd/2}) + 64*(v(code6)>{vdd/2})
braw raw_value 0 v = (v(raw0)>{vdd/2}) + 2*(v(raw1)>{vdd/2}) + 4*(v(raw2)>{vdd/2})
+ + 8*(v(raw3)>{vdd/2}) + 16*(v(raw4)>{vdd/2}) + 32*(v(raw5)>{vdd/2})
+ + 64*(v(raw6)>{vdd/2}) + 128*(v(raw7)>{vdd/2}) + 256*(v(raw8)>{vdd/2})

.control
set num_threads=1
save code_value raw_value valid
tran 20n 300.5u
meas tran valid_at when v(valid)=0.8 rise=1
let at0 = valid_at + 0.5u
meas tran raw0 find raw_value at=at0
let at1 = valid_at + 18.5u
meas tran raw1 find raw_value at=at1
let at2 = valid_at + 36.5u
meas tran raw2 find raw_value at=at2
let at3 = valid_at + 54.5u
meas tran raw3 find raw_value at=at3
let at4 = valid_at + 72.5u
meas tran raw4 find raw_value at=at4
let at5 = valid_at + 90.5u
meas tran raw5 find raw_value at=at5
let at6 = valid_at + 108.5u
meas tran raw6 find raw_value at=at6
let at7 = valid_at + 126.5u
meas tran raw7 find raw_value at=at7
let at8 = valid_at + 144.5u
meas tran raw8 find raw_value at=at8
let at9 = valid_at + 162.5u
meas tran raw9 find raw_value at=at9
let at10 = valid_at + 180.5u
meas tran raw10 find raw_value at=at10
let at11 = valid_at + 198.5u
meas tran raw11 find raw_value at=at11
let at12 = valid_at + 216.5u
meas tran raw12 find raw_value at=at12
let at13 = valid_at + 234.5u
meas tran raw13 find raw_value at=at13
let at14 = valid_at + 252.5u
meas tran raw14 find raw_value at=at14
let at15 = valid_at + 270.5u
meas tran raw15 find raw_value at=at15
let quiet_mean = (raw0 + raw1 + raw2 + raw3 + raw4 + raw5 + raw6 + raw7) / 8
let ripple_mean = (raw8 + raw9 + raw10 + raw11 + raw12 + raw13 + raw14 + raw15) / 8
let mean_shift_raw = abs(ripple_mean - quiet_mean)
let shift0 = abs(raw8 - quiet_mean)
let shift1 = abs(raw9 - quiet_mean)
let shift2 = abs(raw10 - quiet_mean)
let shift3 = abs(raw11 - quiet_mean)
let shift4 = abs(raw12 - quiet_mean)
let shift5 = abs(raw13 - quiet_mean)
let shift6 = abs(raw14 - quiet_mean)
let shift7 = abs(raw15 - quiet_mean)
compose shifts values $&shift0 $&shift1 $&shift2 $&shift3 $&shift4 $&shift5 $&shift6 $&shift7
let largest_phase_shift_raw = vecmax(shifts)
echo "quiet codes: $&raw0 $&raw1 $&raw2 $&raw3 $&raw4 $&raw5 $&raw6 $&raw7"
echo "ripple codes, phase 0 to 7 eighths: $&raw8 $&raw9 $&raw10 $&raw11 $&raw12 $&raw13 $&raw14 $&raw15"
echo "quiet_mean = $&quiet_mean"
echo "ripple_mean = $&ripple_mean"
* the ninth conversion must begin after the ripple starts
if valid_at > 29.4u & valid_at < 29.6u
  echo "mean_shift_raw = $&mean_shift_raw"
  echo "largest_phase_shift_raw = $&largest_phase_shift_raw"
else
  echo "ripple: valid rose at $&valid_at s, not at 29.5 us, so the ripple does not start with a conversion"
end
.endc
.end
