# fill before the detailed route, so the router sees the filler rails
filler_placement $::env(FILL_CELLS)
check_placement
