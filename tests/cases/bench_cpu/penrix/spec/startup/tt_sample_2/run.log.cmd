cd /project/build/signoff/penrix/spec/startup/tt_sample_2 && stdbuf -oL ngspice -b /project/build/signoff/penrix/spec/startup/tt_sample_2/run.sp
