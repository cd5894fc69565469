cd /project/build/signoff/penrix_core/spec/core_startup/ff && stdbuf -oL ngspice -b /project/build/signoff/penrix_core/spec/core_startup/ff/run.sp
