Lisdra powerdown: EN low, clock stopped at each level, TRIM 0000 and 1111
.param vin_fs=0 ten=1 supply_t0={vdd} tramp=1e-9
.include $ROOT/benches/modulator.inc
.include $ROOT/benches/trim_search.inc
.save i(vsup) i(vhost) i(vinp) i(vrefp)
.control
set worst = 0
foreach clock 0 1
  foreach trim 0 1
    let clock_level = $clock * vddh_c
    let trim_level = $trim * vddh_c
    alter vclkhold dc = $&clock_level
    alter vtrim0 dc = $&trim_level
    alter vtrim1 dc = $&trim_level
    alter vtrim2 dc = $&trim_level
    alter vtrim3 dc = $&trim_level
    tran 100n 20u 0 100n uic
    meas tran ivdd avg i(vsup) from=10u to=20u
    meas tran ivddh avg i(vhost) from=10u to=20u
    meas tran iinput avg i(vinp) from=10u to=20u
    meas tran ireference avg i(vrefp) from=10u to=20u
    let vdd_na = -ivdd * 1e9
    let vddh_na = -ivddh * 1e9
    let both = vdd_na + vddh_na
    echo "clk{$clock}_trim{$trim}_vdd_na = $&vdd_na"
    echo "clk{$clock}_trim{$trim}_vddh_na = $&vddh_na"

    * the host's input and reference sources, which no row limits
    let vinp_na = -iinput * 1e9
    let vrefp_na = -ireference * 1e9
    echo "clk{$clock}_trim{$trim}_vinp_na = $&vinp_na"
    echo "clk{$clock}_trim{$trim}_vrefp_na = $&vrefp_na"
    if both > $worst
      set worst = "$&both"
    end
    destroy all
  end
end
echo "current_na = $worst"
.endc
.end
