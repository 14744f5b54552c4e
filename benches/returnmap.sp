returnmap: break-loop DC sweep of the core at one array code

* supply through its source impedance
vsupply supply 0 {vdd}
rsupply supply feed 10
lsupply feed vdd 1n

* loop broken at MP3's gate
* MP3 feeds the stack from pgin; the follower, MP4 and the array stay on pgout
xcore vdd 0 va vb dump pgout pgin vcasc stack x vcasa core
xarray vdd 0 pgout vcasc vb dump a0 a1 a2 a3 a4 a5 a6 a7 a8 a0b a1b a2b a3b a4b a5b a6b a7b a8b mirror_array
xstart vdd 0 va stack pgout x vcasc vcasa 0 vdd startup
vin pgin 0 {vdd}

* array code from the code parameter, in whole units
* the half unit follows the lowest whole-unit bit, so codes 0, 128 and 255 steer the array's
* least, middle and greatest currents (nine-bit codes 0, 256 and 511)
.param code=128
va0 a0 0 {vdd*(floor(code/1)-2*floor(code/2))}
va0b a0b 0 {vdd*(1-(floor(code/1)-2*floor(code/2)))}
va1 a1 0 {vdd*(floor(code/1)-2*floor(code/2))}
va1b a1b 0 {vdd*(1-(floor(code/1)-2*floor(code/2)))}
va2 a2 0 {vdd*(floor(code/2)-2*floor(code/4))}
va2b a2b 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
va3 a3 0 {vdd*(floor(code/4)-2*floor(code/8))}
va3b a3b 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
va4 a4 0 {vdd*(floor(code/8)-2*floor(code/16))}
va4b a4b 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
va5 a5 0 {vdd*(floor(code/16)-2*floor(code/32))}
va5b a5b 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
va6 a6 0 {vdd*(floor(code/32)-2*floor(code/64))}
va6b a6b 0 {vdd*(1-(floor(code/32)-2*floor(code/64)))}
va7 a7 0 {vdd*(floor(code/64)-2*floor(code/128))}
va7b a7b 0 {vdd*(1-(floor(code/64)-2*floor(code/128)))}
va8 a8 0 {vdd*(floor(code/128)-2*floor(code/256))}
va8b a8b 0 {vdd*(1-(floor(code/128)-2*floor(code/256)))}

.control
set num_threads=1
save v(pgin) v(pgout) v(va) v(stack)
* sweep from the zero-current end down to a mirror line far below any equilibrium
dc vin 1.98 0.2 -5m
write returnmap.raw
.endc
.end
