# ----------------------------------------------------------------------------
# sp_post.py  S-parameter figures of one sp run
# ----------------------------------------------------------------------------
import os
import sys

from grulna import sparams

sys.exit(sparams.main([os.path.join(os.environ["SIGNOFF_DIR"], "sp.s2p")]))
