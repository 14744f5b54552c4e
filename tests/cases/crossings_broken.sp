crossings probe with a measure that never succeeds
vsupply supply 0 {vdd}
rload supply 0 1k

.control
set num_threads=1
tran 1n 10n
meas tran never when v(supply)=5
echo "never_s = $&never"
.endc
.end
