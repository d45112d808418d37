cd /work/main/build/signoff/seccds.sim.tgtest/spec/tgtest/tt && stdbuf -oL ngspice -b /work/main/build/signoff/seccds.sim.tgtest/spec/tgtest/tt/run.sp
