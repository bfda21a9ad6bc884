Lisdra dc: whole modulator at +1/2 of full scale
.param vin_fs=0.5 ten=1e-6 supply_t0={vdd} tramp=1e-9 cycles=150 window_start=20
.include $ROOT/benches/modulator.inc
.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/convert.inc
.end
