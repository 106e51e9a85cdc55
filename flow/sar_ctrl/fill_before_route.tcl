# Fillers go in before detailed routing, so that the router's check sees them.
filler_placement $::env(FILL_CELLS)
check_placement
