Lisdra wakeup: from EN with the supply up
.param vin_fs=0 ten=1e-6 supply_t0={vdd} tramp=1e-9 cycles=32 window_start=0
.include $ROOT/benches/modulator.inc
.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/convert.inc
.end
