# ORFS PRE_DETAIL_ROUTE_TCL: fillers (no decaps) go in before detailed routing, so that the
# router's report covers them; the stock fill step after routing then finds the rows full.
filler_placement $::env(FILL_CELLS)
check_placement
