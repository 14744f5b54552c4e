* raw file test cases
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k
c1 out 0 1n
vvalid valid 0 pwl(0 0 1u 0 1.1u 1.8)
vb0 b0 0 pwl(0 0 0.5u 0 0.6u 1.8 3u 1.8 3.1u 0)
vb1 b1 0 pwl(0 0 3u 0 3.1u 1.8)
vb2 b2 0 pwl(0 0 0.5u 0 0.6u 1.8)
rv valid 0 1meg
rb0 b0 0 1meg
rb1 b1 0 1meg
rb2 b2 0 1meg
.control
set num_threads=1
dc vin 0 1.2 0.1
ac dec 2 1k 1meg
tran 20n 5u
linearize v(valid) v(b0) v(b1) v(b2)
write bus_tran.raw v(valid) v(b0) v(b1) v(b2)
setplot dc1
write dc_binary.raw v(in) v(out) i(vin)
setplot ac1
write ac_binary.raw v(out) i(vin)
write two_plots.raw dc1.all ac1.all
set filetype=ascii
setplot dc1
write dc_ascii.raw v(in) v(out) i(vin)
setplot ac1
write ac_ascii.raw v(out) i(vin)
write two_plots_ascii.raw dc1.all ac1.all
.endc
.end
