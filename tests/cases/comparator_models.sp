* Behavioural stand-ins for the comparator benches' tests
* model_offset is the comparator's input offset in volts, model_sign flips its inputs,
* model_stuck holds OUT at mid-supply, and model_step is the trim step in volts.

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
BY Y VGND V = v(VPWR, VGND) * u(v(VPWR, VGND) / 2 - v(A, VGND))
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
BX X VGND V = v(VPWR, VGND) * u(v(A, VGND) - v(VPWR, VGND) / 2)
.ends

.subckt comparator VDD VSS INA INB CLK SWAP SHORT TRIMP TRIMN BIAS OUT PD
BA AMPA VSS V = 1 + 50 * (model_sign * v(INA, INB) - v(TRIMP, TRIMN) - model_offset)
BB AMPB VSS V = 1
RBIAS BIAS VSS 1meg
BO OUT VSS V = model_stuck * v(VDD, VSS) / 2 + (1 - model_stuck) * v(VDD, VSS) * u(v(AMPA, AMPB))
.ends

.subckt offset_trim VDD VSS T0 T1 T2 T3 T4 T5 TRIMP TRIMN BIAS
BP TRIMP VSS V = model_step * (u(v(T0, VSS) - 0.9) + 2 * u(v(T1, VSS) - 0.9) + 4 * u(v(T2, VSS) - 0.9)
+ + 8 * u(v(T3, VSS) - 0.9) + 16 * u(v(T4, VSS) - 0.9) + 32 * u(v(T5, VSS) - 0.9) - 32)
BN TRIMN VSS V = 0
.ends
