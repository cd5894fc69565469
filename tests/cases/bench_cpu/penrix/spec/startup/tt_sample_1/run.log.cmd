cd /project/build/signoff/penrix/spec/startup/tt_sample_1 && stdbuf -oL ngspice -b /project/build/signoff/penrix/spec/startup/tt_sample_1/run.sp
