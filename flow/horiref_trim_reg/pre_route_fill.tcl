# Fill cells (no decaps: FILL_CELLS) placed before detailed routing, so that the router and its
# DRC report see them.
filler_placement $::env(FILL_CELLS)
check_placement
