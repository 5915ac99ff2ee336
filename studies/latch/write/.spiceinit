* one thread and a fixed seed so that every run repeats exactly
set num_threads=1
set rndseed=1
set ngbehavior=hsa
