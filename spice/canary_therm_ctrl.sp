* canary-therm search logic, cosimulated

.subckt canary_therm_ctrl VDD VSS CLK EN COMP
+ OFF0 OFF1 OFF2 OFF3 OFF4 OFF5 OFF6 OFF7 OFF8
+ A0 A1 A2 A3 A4 A5 A6 A7 A8
+ A0B A1B A2B A3B A4B A5B A6B A7B A8B
+ T0 T1 T2 T3 T4 T5
+ SWAP SHORT PD PDB
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ RAW0 RAW1 RAW2 RAW3 RAW4 RAW5 RAW6 RAW7 RAW8
+ VALID

* Sample the inputs
aincoming [%vd(CLK VSS) %vd(EN VSS) %vd(COMP VSS) %vd(OFF8 VSS)
+ %vd(OFF7 VSS) %vd(OFF6 VSS) %vd(OFF5 VSS) %vd(OFF4 VSS)
+ %vd(OFF3 VSS) %vd(OFF2 VSS) %vd(OFF1 VSS) %vd(OFF0 VSS)]
+ [clk_d en_d comp_d off8_d off7_d off6_d off5_d off4_d off3_d off2_d off1_d off0_d] ctrl_sense

* Run the logic in Icarus
* The outputs are the controls vector followed by the results vector, and
* each vector is listed leftmost bit first, as in canary_therm_cosim.
alogic [clk_d en_d comp_d off8_d off7_d off6_d off5_d off4_d off3_d off2_d off1_d off0_d]
+ [a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d
+ t5_d t4_d t3_d t2_d t1_d t0_d swap_d short_d pd_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ raw8_d raw7_d raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d valid_d] ctrl_logic

* Drive the analog controls
* Every control leaves through one kit inverter, so the bridges hand over both polarities
aanalog [a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d pd_d]
+ [%vd(a8_l VSS) %vd(a7_l VSS) %vd(a6_l VSS) %vd(a5_l VSS) %vd(a4_l VSS)
+ %vd(a3_l VSS) %vd(a2_l VSS) %vd(a1_l VSS) %vd(a0_l VSS) %vd(pd_l VSS)] ctrl_drive
ainverted [a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d
+ t5_d t4_d t3_d t2_d t1_d t0_d swap_d short_d pd_d]
+ [%vd(a8_n VSS) %vd(a7_n VSS) %vd(a6_n VSS) %vd(a5_n VSS) %vd(a4_n VSS)
+ %vd(a3_n VSS) %vd(a2_n VSS) %vd(a1_n VSS) %vd(a0_n VSS) %vd(t5_n VSS)
+ %vd(t4_n VSS) %vd(t3_n VSS) %vd(t2_n VSS) %vd(t1_n VSS) %vd(t0_n VSS)
+ %vd(swap_n VSS) %vd(short_n VSS) %vd(pd_n VSS)] ctrl_drive_inverted

* Drive the digital outputs
aresult [code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ raw8_d raw7_d raw6_d raw5_d raw4_d raw3_d raw2_d raw1_d raw0_d valid_d]
+ [%vd(CODE6 VSS) %vd(CODE5 VSS) %vd(CODE4 VSS) %vd(CODE3 VSS)
+ %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS) %vd(RAW8 VSS)
+ %vd(RAW7 VSS) %vd(RAW6 VSS) %vd(RAW5 VSS) %vd(RAW4 VSS)
+ %vd(RAW3 VSS) %vd(RAW2 VSS) %vd(RAW1 VSS) %vd(RAW0 VSS)
+ %vd(VALID VSS)] ctrl_drive

* Array code
* The smallest kit inverters are used because a code changes at most once a
* clock cycle and the steering gates settle within nanoseconds.
xarray8 a8_n VSS VSS VDD VDD A8 sky130_fd_sc_hd__inv_1
xarray7 a7_n VSS VSS VDD VDD A7 sky130_fd_sc_hd__inv_1
xarray6 a6_n VSS VSS VDD VDD A6 sky130_fd_sc_hd__inv_1
xarray5 a5_n VSS VSS VDD VDD A5 sky130_fd_sc_hd__inv_1
xarray4 a4_n VSS VSS VDD VDD A4 sky130_fd_sc_hd__inv_1
xarray3 a3_n VSS VSS VDD VDD A3 sky130_fd_sc_hd__inv_1
xarray2 a2_n VSS VSS VDD VDD A2 sky130_fd_sc_hd__inv_1
xarray1 a1_n VSS VSS VDD VDD A1 sky130_fd_sc_hd__inv_1
xarray0 a0_n VSS VSS VDD VDD A0 sky130_fd_sc_hd__inv_1
xcomplement8 a8_l VSS VSS VDD VDD A8B sky130_fd_sc_hd__inv_1
xcomplement7 a7_l VSS VSS VDD VDD A7B sky130_fd_sc_hd__inv_1
xcomplement6 a6_l VSS VSS VDD VDD A6B sky130_fd_sc_hd__inv_1
xcomplement5 a5_l VSS VSS VDD VDD A5B sky130_fd_sc_hd__inv_1
xcomplement4 a4_l VSS VSS VDD VDD A4B sky130_fd_sc_hd__inv_1
xcomplement3 a3_l VSS VSS VDD VDD A3B sky130_fd_sc_hd__inv_1
xcomplement2 a2_l VSS VSS VDD VDD A2B sky130_fd_sc_hd__inv_1
xcomplement1 a1_l VSS VSS VDD VDD A1B sky130_fd_sc_hd__inv_1
xcomplement0 a0_l VSS VSS VDD VDD A0B sky130_fd_sc_hd__inv_1

* Trim code and comparator switches
xtrim5 t5_n VSS VSS VDD VDD T5 sky130_fd_sc_hd__inv_1
xtrim4 t4_n VSS VSS VDD VDD T4 sky130_fd_sc_hd__inv_1
xtrim3 t3_n VSS VSS VDD VDD T3 sky130_fd_sc_hd__inv_1
xtrim2 t2_n VSS VSS VDD VDD T2 sky130_fd_sc_hd__inv_1
xtrim1 t1_n VSS VSS VDD VDD T1 sky130_fd_sc_hd__inv_1
xtrim0 t0_n VSS VSS VDD VDD T0 sky130_fd_sc_hd__inv_1
xswap swap_n VSS VSS VDD VDD SWAP sky130_fd_sc_hd__inv_1
xshort short_n VSS VSS VDD VDD SHORT sky130_fd_sc_hd__inv_1

* Power-down, both polarities
xpowerdown pd_n VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_1
xpowerup pd_l VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1

* Bridge models
* Thresholds sit at half the supply with no band between them, because an
* unknown level on CLK would reach Icarus as two rising edges.
.model ctrl_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ctrl_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/canary_therm_cosim.vvp"]
.model ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n
.model ctrl_drive_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2}
+ t_rise=1n t_fall=1n
.ends
