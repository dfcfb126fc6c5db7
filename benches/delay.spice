delay: direct and delayed single-cell responses at vo, each at 50 % of its own peak
.include ../top/coast_tick.spice
.include single_cell.spice
