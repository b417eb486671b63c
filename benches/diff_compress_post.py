# ----------------------------------------------------------------------------
# diff_compress_post.py  1 dB compression of one compress run
# ----------------------------------------------------------------------------
import os
import sys

from grulna import compression

sys.exit(compression.main([os.path.join(os.environ["SIGNOFF_DIR"], "compress.txt")]))
