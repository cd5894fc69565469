cd /project/build/signoff/penrix/spec/startup/tt && stdbuf -oL ngspice -b /project/build/signoff/penrix/spec/startup/tt/run.sp
