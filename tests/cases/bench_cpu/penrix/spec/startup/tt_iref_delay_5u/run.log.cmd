cd /project/build/signoff/penrix/spec/startup/tt_iref_delay_5u && stdbuf -oL ngspice -b /project/build/signoff/penrix/spec/startup/tt_iref_delay_5u/run.sp
