cd run/spec/lpf/tt && stdbuf -oL ngspice -b run/spec/lpf/tt/run.sp
