Lisdra level shifter: output delay, idle current and power-down leakage
.param period=7.8125u
.include $ROOT/cells/level_shifter.spice

* SUPPLIES
* VDDD comes through the digital switch, which opens with EN. The bleed stands for the
* rest of the VDDD domain, so VDDD collapses in power-down as it does in the macro.
vsup vddsource 0 {vdd}
rsup vddsource vddpin 20
xswitch vddd enb vddpin vddpin sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xdecap vddd 0 cap_cmim w=10u l=10u
rbleed vddd 0 10meg
vhost vddhsource 0 {vddh}
rhost vddhsource vddh 20
vshifter vddh vddhshifter 0

* ENABLE
* EN falls at 20 us and rises again at 60 us.
ven ensource 0 pwl(0 {vddh} 20u {vddh} 20.02u 0 60u 0 60.02u {vddh})
ren ensource en 1k
xenbp enb en vddh vddh sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xenbn enb en 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* DECISION
* Q and QN come from inverters on VDDD in place of the comparator's SR latch. Q rises at
* 2 us and falls at 5.9 us in each cycle.
vdecision decision 0 pulse(0 {vdd} 2u 20n 20n {period/2} {period})
xqbp qn decision vddd vddd sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqbn qn decision 0 0 sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqp q qn vddd vddd sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqn q qn 0 0 sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cwireq q 0 5f
cwireqn qn 0 5f

* DEVICE UNDER TEST
xdut q qn en dout vddd vddhshifter 0 level_shifter
cdout dout 0 50f

.save v(q) v(dout) v(vddd) v(en) i(vshifter)

.control
tran 5n 70u

* DELAY FROM THE DECISION
meas tran qhigh max v(q) from=0 to=15u
meas tran dhigh max v(dout) from=0 to=15u
let qhalf = qhigh / 2
let dhalf = dhigh / 2
meas tran tqrise when v(q) = qhalf rise=2
meas tran tdrise when v(dout) = dhalf rise=2
meas tran tqfall when v(q) = qhalf fall=2
meas tran tdfall when v(dout) = dhalf fall=2
let rise_ns = (tdrise - tqrise) * 1e9
let fall_ns = (tdfall - tqfall) * 1e9
echo "dout_rise_delay_ns = $&rise_ns"
echo "dout_fall_delay_ns = $&fall_ns"
let worst = max(rise_ns, fall_ns)
echo "dout_delay_ns = $&worst"

* SUPPLY CURRENT IN CONVERSION
meas tran irun avg i(vshifter) from=2u to=17.625u
let run_na = irun * 1e9
echo "vddh_current_na = $&run_na"

* POWER-DOWN
meas tran doutdown max v(dout) from=20.5u to=60u
meas tran vdddend find v(vddd) at=58u
meas tran icollapse avg i(vshifter) from=21u to=40u
meas tran ileak avg i(vshifter) from=40u to=58u
let leak_na = ileak * 1e9
let collapse_na = icollapse * 1e9
echo "powerdown_dout_max_v = $&doutdown"
echo "powerdown_vddd_v = $&vdddend"
echo "powerdown_collapse_na = $&collapse_na"
echo "leak_na = $&leak_na"

* WAKE-UP
meas tran dwake find v(dout) at=66u
meas tran qwake find v(q) at=66u
echo "wake_dout_v = $&dwake"
echo "wake_q_v = $&qwake"
.endc
.end
