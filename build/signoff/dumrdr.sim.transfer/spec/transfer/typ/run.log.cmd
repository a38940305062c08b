cd /work/main/build/signoff/dumrdr.sim.transfer/spec/transfer/typ && stdbuf -oL ngspice -b /work/main/build/signoff/dumrdr.sim.transfer/spec/transfer/typ/run.sp
