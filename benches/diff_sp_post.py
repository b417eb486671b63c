# ----------------------------------------------------------------------------
# diff_sp_post.py  mixed-mode figures of one three-port sp run
# ----------------------------------------------------------------------------
import os
import sys

from grulna import mixedmode

sys.exit(mixedmode.main([os.path.join(os.environ["SIGNOFF_DIR"], "sp3.txt")]))
