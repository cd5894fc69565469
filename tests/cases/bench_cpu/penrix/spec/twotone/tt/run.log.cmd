cd /project/build/signoff/penrix/spec/twotone/tt && stdbuf -oL ngspice -b /project/build/signoff/penrix/spec/twotone/tt/run.sp
