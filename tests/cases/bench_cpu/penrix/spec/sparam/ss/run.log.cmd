cd /project/build/signoff/penrix/spec/sparam/ss && stdbuf -oL ngspice -b /project/build/signoff/penrix/spec/sparam/ss/run.sp
