cd /work/main/build/signoff/fantail.sim.startup/spec/startup/tt_ramp_1u && stdbuf -oL ngspice -b /work/main/build/signoff/fantail.sim.startup/spec/startup/tt_ramp_1u/run.sp
