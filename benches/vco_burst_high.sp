* burst_high: one enable into high mode held through a whole receive burst
.param mode_high=1 t0=50u
.include $ROOT/benches/vco_burst.inc
.end
