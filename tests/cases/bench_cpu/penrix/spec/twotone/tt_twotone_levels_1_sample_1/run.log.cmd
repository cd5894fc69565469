cd /project/build/signoff/penrix/spec/twotone/tt_twotone_levels_1_sample_1 && stdbuf -oL ngspice -b /project/build/signoff/penrix/spec/twotone/tt_twotone_levels_1_sample_1/run.sp
