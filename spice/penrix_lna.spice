* whole amplifier: input network, core, output network
.subckt penrix_lna rfin rfout iref vdd vss
xin rfin gn sn vss input_match
xcore gn sn gp out iref vdd vss lna_core
xout out rfout vss output_match
.ends
