# ----------------------------------------------------------------------------
# lef.tcl  LEF abstract of the drawn grulna core
# ----------------------------------------------------------------------------
# Run from an empty folder, with CORE_GDS and CORE_LEF in the environment.
# The core is read back from its GDS, so the abstract is the layout that the
# sign-off judges. Everything but the pins is hidden under obstructions.

gds readonly true
gds read $env(CORE_GDS)
load grulna_core
lef write $env(CORE_LEF) -hide
quit -noprompt
