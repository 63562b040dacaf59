# DONT-USE BEFORE THE FLOORPLAN'S REPAIR
# The flow's floorplan step runs repair_timing (unbuffer, sizeup, swap) before
# its first set_dont_use, and sizeup could put a kit cell in place of ours.
set_dont_use $::env(DONT_USE_CELLS)
