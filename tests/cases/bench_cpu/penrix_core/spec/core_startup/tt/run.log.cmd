cd /project/build/signoff/penrix_core/spec/core_startup/tt && stdbuf -oL ngspice -b /project/build/signoff/penrix_core/spec/core_startup/tt/run.sp
