cd run/spec/startup/tt && stdbuf -oL ngspice -b run.sp
