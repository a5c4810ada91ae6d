cd /work/main/build/signoff/hunter_quad.sim.bias/spec/bias/tt && stdbuf -oL ngspice -b /work/main/build/signoff/hunter_quad.sim.bias/spec/bias/tt/run.sp
