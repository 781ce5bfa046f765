cd /work/main/build/signoff/fantail.sim.startup/spec/startup/tt_ramp_100u && stdbuf -oL ngspice -b /work/main/build/signoff/fantail.sim.startup/spec/startup/tt_ramp_100u/run.sp
