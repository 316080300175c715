# PRE_DETAIL_ROUTE hook: fill cells before detailed routing, so that the router sees their
# rails; the flow's own fill step after routing then finds no gap
log_cmd filler_placement $::env(FILL_CELLS)
check_placement
