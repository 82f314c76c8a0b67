* dc_sweep_tight: dc_sweep with a tenfold tighter reltol, to show that the codes do not move

.include dc_sweep.sp
.options reltol=1e-5
