cd run/spec/lpf/ss_cold && stdbuf -oL ngspice -b run/spec/lpf/ss_cold/run.sp
