cd /project/build/signoff/penrix/spec/sparam/tt && stdbuf -oL ngspice -b /project/build/signoff/penrix/spec/sparam/tt/run.sp
