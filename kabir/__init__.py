"""kabir-fold measurement and closed-form code.

kabir.raw         ngspice raw files (read, write)
kabir.measure     figures from transient waveforms
kabir.post        bench post-processors (python3 -m kabir.post BENCH)
kabir.closedform  exact periodic steady state of the switched network
kabir.compensate  one A/C load-factor pair for a set of (corner, LO) block runs
"""

import os as _os

# The closed form works on 34 x 34 matrices, where a threaded BLAS only adds
# overhead and takes every core; keep BLAS single-threaded unless the caller
# chose otherwise (effective only if numpy is not loaded yet).
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    _os.environ.setdefault(_var, "1")
