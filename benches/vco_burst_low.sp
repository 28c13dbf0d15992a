* burst_low: one enable into low mode held through a whole receive burst
.param mode_high=0 t0=50u
.include $ROOT/benches/vco_burst.inc
.end
