* a cut of bypass_switch's extraction written for the merge tests: two fingers
* of the input switch (the second drawn the other way round), one of the output
* switch, one of the shunt, the inverter and a wiring capacitance
.subckt bypass_switch rfin rfout byp_on vdd vss
X0 sw_in gate_in mid vss sg13_lv_nmos ad=2p pd=11u as=1.5p ps=10u w=10.75u l=0.13u pre_layout=0
X1 mid gate_in sw_in vss sg13_lv_nmos ad=1.5p pd=10u as=3p ps=22u w=10.75u l=0.13u pre_layout=0
X2 sw_out gate_out mid vss sg13_lv_nmos ad=2p pd=11u as=1.5p ps=10u w=10.75u l=0.13u pre_layout=0
X3 mid gate_shunt vss vss sg13_lv_nmos ad=2p pd=11u as=2p ps=11u w=10.4u l=0.13u pre_layout=0
X4 vdd byp_on byp_off vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 byp_off byp_on vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X6 rfin sw_in cap_cmim l=61.6u w=61.6u
Cw0 sw_in vss 4.1e-14
.ends bypass_switch
