core delay: direct and delayed single-cell responses at vo, drawn core among the other blocks' schematics
.include ../top/coast_tick.spice
.include ../cells/ct_bias.spice
.include ../cells/ct_conveyor.spice
.include ../cells/ct_mean.spice
.include ../cells/ct_tia.spice
.include ../cells/ct_dac.spice
.include ../cells/ct_disc.spice
.include $ROOT/build/ct_ctrl.spice
.include single_cell.spice
