cd /project/build/signoff/penrix/spec/sparam/tt_pair_pre_layout_0.75 && stdbuf -oL ngspice -b /project/build/signoff/penrix/spec/sparam/tt_pair_pre_layout_0.75/run.sp
