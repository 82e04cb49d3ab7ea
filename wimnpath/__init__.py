import os

# One thread per process: the benches share the machine's cores, and a
# threaded BLAS in every model solve only fights them.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")
