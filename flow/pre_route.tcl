# fill ahead of the router, so that its violation count covers the fill cells
filler_placement $::env(FILL_CELLS)
check_placement
