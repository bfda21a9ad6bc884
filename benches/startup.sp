Lisdra startup: supply ramp with EN held high
.param vin_fs=0 ten=0 supply_t0=0 tramp=10e-6 cycles=32 window_start=0
.include $ROOT/benches/modulator.inc
.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/convert.inc
.end
