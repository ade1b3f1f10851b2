# ------------------------------------------------------------------------------
# __main__.py    python -m navolt
# ------------------------------------------------------------------------------

import os
import sys

# one BLAS thread a process, because the workers of a pool already fill the cores; numpy
# reads this when it is first imported
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from .cli import main  # noqa: E402

sys.exit(main())
