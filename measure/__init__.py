# Bench measurements

import os

# Keep numpy's BLAS on one thread. The scripts are short, and a thread pool
# on every core per run only competes with the simulations beside them.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
