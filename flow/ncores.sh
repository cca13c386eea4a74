#!/bin/sh
# Cores this process may run on (CPU affinity, as taskset sets it). GNU nproc
# also obeys OMP_NUM_THREADS, which the Makefile sets to 1 for ngspice, so it
# is asked without it.
env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc 2>/dev/null || echo 2
