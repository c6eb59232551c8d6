# ==============================================================================
# __init__.py
# Table look-up sizer for the sg13_lv devices
# ==============================================================================

import os

# One thread each, because the machine is shared with the ngspice runs
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
