"""Phase-domain model of the loop: linear margin, time domain, noise and the figures of one corner."""

import os

# one thread, as CI runs six corners side by side; this only takes effect before numpy loads
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
