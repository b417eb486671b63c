# ----------------------------------------------------------------------------
# noise_post.py  noise figures of one noise run
# ----------------------------------------------------------------------------
import os
import sys

from grulna import noise

sys.exit(noise.main([os.path.join(os.environ["SIGNOFF_DIR"], "noise.txt")]))
