Lisdra DAC: settling of the feedback levels and reference charge
.param period=7.8125u cload=1
.include $ROOT/cells/dac.spice

* SUPPLIES
vsup vddsource 0 {vdd}
rsup vddsource vddpin 20
xswitch vddd 0 vddpin vddpin sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xdecap vddd 0 cap_cmim w=10u l=10u
vdac vddd vdddac 0

* REFERENCES
vrefp refpsource 0 {vdd/2+0.2}
rrefp refpsource vrefpin 1k
vrefpmeter vrefpin vrefp 0
vrefn refnsource 0 {vdd/2-0.2}
rrefn refnsource vrefn 1k
vinv vinv 0 0.2
vinput vinput 0 {vdd/2}

* PHASES
* Boosted phases swing to twice VDD, with 100 ns gaps.
vp1 p1 0 pulse(0 {2*vdd} 1u 20n 20n {period/2-100n} {period})
vp2 p2 0 pulse(0 {2*vdd} {1u+period/2} 20n 20n {period/2-100n} {period})

* DECISION
* Q flips 200 ns into each phase 1, as the comparator's SR latch does.
vdecision decision 0 pulse(0 {vdd} 1.2u 20n 20n {period} {2*period})
xqbp qn decision vddd vddd sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqbn qn decision 0 0 sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqp q qn vddd vddd sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqn q qn 0 0 sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* DEVICE UNDER TEST
xdut q qn vfbp vfbn vrefp vrefn vdddac 0 dac
cwirep vfbp 0 10f
cwiren vfbn 0 10f

* LOADS
* INT1's Cs and INT2's C_S2B take the level in phase 1 and the input or the other side in
* phase 2, so every phase 1 starts with a charge-sharing step.
xs1p vfbp p1 csp 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi1p vinput p2 csp 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
ccsp csp vinv {cload*80f}
xs2p vfbp p1 cbp 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xshort cbp p2 cbn 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
ccbp cbp vinv {cload*50f}
xs1n vfbn p1 csn 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi1n vinput p2 csn 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
ccsn csn vinv {cload*80f}
xs2n vfbn p1 cbn 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
ccbn cbn vinv {cload*50f}

.save v(q) v(vfbp) v(vfbn) v(vrefp) v(vrefn) v(csp) v(csn) i(vrefpmeter) i(vdac)

.control
tran 2n 32.25u

* SETTLING
* Q rises at 1.2 + 2 * period and falls one period later. Each level is judged against
* its value at the end of that phase 1, where INT1 samples it, at the DAC outputs and on
* the sampled plates behind the load switches.
meas tran qhigh max v(q)
let qhalf = qhigh / 2
meas tran tqrise when v(q) = qhalf rise=2
meas tran tqfall when v(q) = qhalf fall=2
let endrise = tqrise + 3.5u
let endfall = tqfall + 3.5u
let band = 0.1m
foreach node vfbp vfbn csp csn
  meas tran finalrise find v($node) at=endrise
  meas tran finalfall find v($node) at=endfall
  let errorrise = abs(v($node) - finalrise)
  let errorfall = abs(v($node) - finalfall)
  meas tran tsettlerise when errorrise = band fall=last from=tqrise to=endrise
  meas tran tsettlefall when errorfall = band fall=last from=tqfall to=endfall
  let settle = max(tsettlerise - tqrise, tsettlefall - tqfall) * 1e9
  echo "settle_{$node}_ns = $&settle"
end
meas tran vfbphigh find v(vfbp) at=endrise
meas tran vrefphigh find v(vrefp) at=endrise
meas tran vfbplow find v(vfbp) at=endfall
meas tran vrefnlow find v(vrefn) at=endfall
let errhigh = (vfbphigh - vrefphigh) * 1e6
let errlow = (vfbplow - vrefnlow) * 1e6
echo "level_error_high_uv = $&errhigh"
echo "level_error_low_uv = $&errlow"

* REFERENCE CHARGE PER CYCLE
meas tran irefp avg i(vrefpmeter) from=1u to=32.25u
let qrefp = irefp * 7.8125u * 1e15
echo "vrefp_charge_fc = $&qrefp"
meas tran iddd avg i(vdac) from=1u to=32.25u
let vddd_na = iddd * 1e9
echo "vddd_current_na = $&vddd_na"

* SHOOT-THROUGH
* Without loads the VREFP charge is shoot-through plus the drivers' own junctions.
alterparam cload = 0
reset
tran 2n 32.25u
meas tran irefp0 avg i(vrefpmeter) from=1u to=32.25u
let qshoot = irefp0 * 7.8125u * 1e15
echo "vrefp_charge_unloaded_fc = $&qshoot"
.endc
.end
