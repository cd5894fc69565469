* whole amplifier with the core's model in place of the drawn core, the bypass
* path attached and off; cp and cc
* are the kit's capacitors at the sizes of rf_pair, and lna_core_fit is the
* .model that the model bench writes for its corner or sample
.subckt penrix_model rfin rfout vdd vss
xin rfin gn sn vss input_match
xcore gn sn gp out vdd vss penrix_model_core
xout out rfout vss output_match
xbyp rfin rfout vss vdd vss bypass_switch
.ends

* the model with cp and cc, as lna_core stands in the amplifier
.subckt penrix_model_core gn sn gp out vdd vss
xcc gn gp cap_cmim w=26.6e-6 l=26.6e-6 m=1
xcp gn sn cap_cmim w=4.7e-6 l=4.7e-6 m=1
ncore gn sn gp out vdd vss lna_core_fit
.ends
