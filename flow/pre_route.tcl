# FILL
# Fillers are placed ahead of detailed routing, so that the router checks the rows with them.
filler_placement $::env(FILL_CELLS)
check_placement
