"""zarc: cell and wire characterisation for sky130_fd_sc_hd."""

import os

# One thread a process. The runner's workers and the fit's pool already fill the
# cores, and the threads of numpy's OpenBLAS spun beside them: on 4 cores they took
# a fit and its confirming solves from 1.8 to 4.0 s of CPU, and the summation order
# they chose moved ring3_li1's predicted period by 0.035 ps and ring7_met3's lap count.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
