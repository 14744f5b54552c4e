* stand-in for the core and steered array

* gate sources, every bit steered to the dump
VBIT0 a0 0 0
VBITB0 a0b 0 1.8
VBIT1 a1 0 0
VBITB1 a1b 0 1.8
VBIT2 a2 0 0
VBITB2 a2b 0 1.8
VBIT3 a3 0 0
VBITB3 a3b 0 1.8
VBIT4 a4 0 0
VBITB4 a4b 0 1.8
VBIT5 a5 0 0
VBITB5 a5b 0 1.8
VBIT6 a6 0 0
VBITB6 a6b 0 1.8
VBIT7 a7 0 0
VBITB7 a7b 0 1.8
VBIT8 a8 0 0
VBITB8 a8b 0 1.8

* VB rises 1 mV a code, counting a bit only when its A side is high and its B side low
BVB vb 0 v = 0.5 + 1e-3 / 3.6 * (
+ 1 * (v(a0) - v(a0b) + 1.8) + 2 * (v(a1) - v(a1b) + 1.8)
+ + 4 * (v(a2) - v(a2b) + 1.8) + 8 * (v(a3) - v(a3b) + 1.8)
+ + 16 * (v(a4) - v(a4b) + 1.8) + 32 * (v(a5) - v(a5b) + 1.8)
+ + 64 * (v(a6) - v(a6b) + 1.8) + 128 * (v(a7) - v(a7b) + 1.8)
+ + 256 * (v(a8) - v(a8b) + 1.8))
RVB vb 0 1meg

* VA falls 1 mV a degree and crosses VB at code 166.5 at 27 C
BVA va 0 v = 0.5 + 1e-3 * (193.5 - temper)
RVA va 0 1meg
.end
