* ngspice initialisation for docap runs (written as .spiceinit beside each deck)
* BSIM compatibility as the kit's models expect
set ngbehavior=hsa
set ng_nomodcheck
* one thread per process: the pool provides the parallelism
set num_threads=1
set numdgt=9
