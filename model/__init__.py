# rajamp behavioural model

import os

# Keep numpy's BLAS on one thread, beside the simulations
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
