Lisdra power: both rails converting after wake-up
.param vin_fs=0.5 ten=1e-6 supply_t0={vdd} tramp=1e-9 cycles=40
.csparam cycles_c = {cycles}
.include $ROOT/benches/modulator.inc
.include $ROOT/benches/trim_search.inc
.save i(vsup) i(vhost)
.control
let tstop = ten_c + (cycles_c + 1) * tclk_c
let tfrom = ten_c + 24 * tclk_c
tran 20n $&tstop 0 50n uic
meas tran ivdd avg i(vsup) from=$&tfrom to=$&tstop
meas tran ivddh avg i(vhost) from=$&tfrom to=$&tstop
let vdd_uw = -ivdd * vdd_c * 1e6
let vddh_uw = -ivddh * vddh_c * 1e6
let total = vdd_uw + vddh_uw
echo "vdd_uw = $&vdd_uw"
echo "vddh_uw = $&vddh_uw"
echo "total_uw = $&total"
.endc
.end
