* whole amplifier: input network, core, output network and the gain-step bypass
.subckt penrix_lna rfin rfout iref vdd vss byp_on core_en
xin rfin gn sn vss input_match
xcore gn sn gp out iref vdd vss core_en lna_core
xout out rfout vss output_match
xbyp rfin rfout byp_on vdd vss bypass_switch
.ends
