Lisdra int1: CDS integrator effective gain with the feedback toggling every cycle
.param vin_fs=0 ten=1e-6 supply_t0={vdd} tramp=1e-9 cycles=20 kfirst=6 kick_start=2 kick_cycles=2
.param kick=160u trim_step=-2
.csparam cycles_c = {cycles}
.csparam kfirst_c = {kfirst}
.csparam kick_start_c = {kick_start}
.csparam kick_cycles_c = {kick_cycles}
.csparam kick_c = {kick}
.csparam trim_step_c = {trim_step}
.include $ROOT/benches/fixture.inc

* INTEGRATOR SLICE
* The top without the comparator, with Q and QN from the bench. The meters split the VDDA current
* by block. INT2 has no loop around it here and rails, and the comparator on railed inputs stopped
* the slow-corner transient (timestep too small), so its input is left to the wire estimate.
.subckt int1_slice VDD VDDH VSS VINP VINN VREFP VREFN CLK EN TRIM0 TRIM1 TRIM2 TRIM3 Q QN DOUT IMON
xheader VDD VDDH VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VDDA VDDR VDDD WELL WELLR header
xreplica VDDR IMON VSS WELLR replica
vmeter_bias VDDA VDDA_BIAS dc 0
xbias VDDA_BIAS VSS VINV WELL bias
xclock CLK P1 P2 P1E P2E STROBE VDDD VSS clock_gen
xbooster P1 P2 P1E P2E P1B P2B P1EB P2EB VBOOST VDDD VSS booster
vmeter_int1 VDDA VDDA_INT1 dc 0
xint1 VINP VINN VFBP VFBN X1P X1N VINV VDDA_INT1 VSS P1B P2B P1EB P2EB WELL int1
vmeter_int2 VDDA VDDA_INT2 dc 0
xint2 X1P X1N VFBP VFBN X2P X2N VINV VDDA_INT2 VSS P1B P2B P1EB P2EB WELL int2
xdac Q QN VFBP VFBN VREFP VREFN VDDD VSS dac
xshifter Q QN EN DOUT VDDD VDDH VSS level_shifter
cw_x1p X1P VSS 5f
cw_x1n X1N VSS 5f
cw_x2p X2P VSS 5f
cw_x2n X2N VSS 5f
cw_vfbp VFBP VSS 10f
cw_vfbn VFBN VSS 10f
cw_vinv VINV VSS 10f
cw_vdda VDDA VSS 20f
cw_p1b P1B VSS 10f
cw_p2b P2B VSS 10f
cw_p1eb P1EB VSS 10f
cw_p2eb P2EB VSS 10f
.ends int1_slice

xdut vdd vddh 0 vinp vinn vrefp vrefn clk en trim0 trim1 trim2 trim3 q qn dout imon int1_slice

* FEEDBACK BITS AND STATE KICK
* Q toggles every cycle from the first, with the same sequence in both runs. The state is set
* by a differential input current over cycles 2 and 3, once VBOOST is within 7% and the
* common-mode loop has taken most of the start-up error out, positive in the first run and
* negative in the second. The difference of the two runs is then the decaying state alone.
bq q 0 v = {vdd} * (1 - v(toggle_wave))
bqn qn 0 v = {vdd} * v(toggle_wave)
ikick vinn vinp pulse(0 {kick} {ten + kick_start*tclk} 20n 20n {kick_cycles*tclk - 20n} 1)

* X1 CAPACITANCE PROBE
* A copy of what int1 hangs on X1P (A1, its neutralizing PMOS, the two off X1 switches) with X1
* driven by a triangle about VINV and both outputs held at VINV. At equal X1 voltage on the
* rising and falling slopes the conductive currents cancel and the rest is C times the slope.
* Its supplies stay at zero during the runs and take the measured VDDA and VINV for a short run
* of its own at the end.
vprobe_vdda vdda_probe 0 dc 0
vprobe_vinv vinv_probe 0 dc 0
vprobe_x1 x1_probe vinv_probe pulse(-10m 10m 0 200n 200n 1p 400n)
vprobe_y1p y1p_probe vinv_probe dc 0
vprobe_y1n y1n_probe vinv_probe dc 0
xprobe_a1 x1_probe vinv_probe y1p_probe y1n_probe vdda_probe 0 vdda_probe inv_amp units=2
xprobe_q y1n_probe x1_probe y1n_probe vdda_probe sg13_lv_pmos w=10.6u l=0.13u ng=2 ad=1.8p as=1.8p pd=11.3u ps=11.3u
xprobe_s1 vinv_probe 0 x1_probe 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xprobe_s2 vinv_probe 0 x1_probe 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* The slow corner stopped on "timestep too small" at clock edges with the default gmin.
.option gmin=1e-14

.include $ROOT/benches/trim_search.inc

.save v(xdut.vdda) v(xdut.vinv) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(clk)
.save v(xdut.xint1.y1p) v(xdut.xint1.y1n) v(xdut.xint1.x2p) v(xdut.xint1.x2n) v(xdut.vboost)
.save v(xdut.p1b) v(xdut.p2b) v(xdut.p1eb) v(xdut.p2eb)
.save i(vsup) i(v.xdut.vmeter_int1) i(v.xdut.vmeter_int2) i(v.xdut.vmeter_bias)
.save i(vprobe_x1) i(vprobe_y1p) i(vprobe_y1n)

.control
let tstop = ten_c + (cycles_c + 1)*tclk_c
let k1 = kfirst_c
let k2 = cycles_c - 1
let span = k2 - k1 - 1
let ts1 = ten_c + (k1 + 1)*tclk_c - 0.15u
let ts1b = ts1 + tclk_c
let ts2 = ten_c + (k2 + 1)*tclk_c - 0.15u
let ts2b = ts2 - tclk_c
let tp2 = ten_c + tclk_c/2 + k2*tclk_c - 0.25u
let tkick = ten_c + kick_start_c*tclk_c
let pwkick = kick_cycles_c*tclk_c - 20n
set kick_positive = "$&kick_c"
let kick_negative = -kick_c
set kick_negative = "$&kick_negative"
set kick_time = "$&tkick"
set kick_width = "$&pwkick"

* SECOND CONDITION
* The same pair of runs with the trim code moved by trim_step, which lowers VDDA and with it both
* amplifiers' gain, gives the slope of A_eff against A2's loaded gain.
let code_second = $best_code + trim_step_c
if code_second < 0
  let code_second = $best_code - trim_step_c
end
set code_second = "$&code_second"

set condition = 1
while $condition < 3
  if $condition > 1
    let level0 = vddh_c * ($code_second - 2 * floor($code_second / 2))
    let level1 = vddh_c * (floor($code_second / 2) - 2 * floor($code_second / 4))
    let level2 = vddh_c * (floor($code_second / 4) - 2 * floor($code_second / 8))
    let level3 = vddh_c * floor($code_second / 8)
    alter vtrim0 dc = $&level0
    alter vtrim1 dc = $&level1
    alter vtrim2 dc = $&level2
    alter vtrim3 dc = $&level3
  end

  * FIRST RUN, STATE KICKED POSITIVE
  alter @ikick[pulse] = [ 0 $kick_positive $kick_time 20n 20n $kick_width 1 ]
  tran 20n $&tstop 0 40n uic
  let held = v(xdut.x1p) - v(xdut.x1n) - v(xdut.xint1.x2p) + v(xdut.xint1.x2n)
  let out = v(xdut.x1p) - v(xdut.x1n)
  let x2 = v(xdut.xint1.x2p) - v(xdut.xint1.x2n)
  let y1 = v(xdut.xint1.y1p) - v(xdut.xint1.y1n)
  meas tran ha1 find held at=$&ts1
  meas tran hb1 find held at=$&ts1b
  meas tran ha2 find held at=$&ts2
  meas tran hb2 find held at=$&ts2b
  meas tran oa2 find out at=$&ts2
  meas tran xa2 find x2 at=$&ts2
  let held_start = (ha1 + hb1)/2
  let held_finish = (ha2 + hb2)/2
  set start_first = "$&held_start"
  set end_first = "$&held_finish"
  set out_first = "$&oa2"
  set x2_first = "$&xa2"

  if $condition < 2
    * settling of A2 in phase 1 and of A1 in phase 2, on the step of cycle k2
    let t1a = ten_c + tclk_c/2 + k2*tclk_c + 0.5u
    let t1b = t1a + 0.5u
    let t1e = ten_c + (k2 + 1)*tclk_c - 0.15u
    meas tran o1a find out at=$&t1a
    meas tran o1b find out at=$&t1b
    meas tran o1e find out at=$&t1e
    let tau_a2_phase1_us = 0.5/ln(abs((o1a - o1e)/(o1b - o1e)))
    let t2a = ten_c + k2*tclk_c + 0.6u
    let t2b = t2a + 0.7u
    let t2e = ten_c + tclk_c/2 + k2*tclk_c - 0.25u
    meas tran y2a find y1 at=$&t2a
    meas tran y2b find y1 at=$&t2b
    meas tran y2e find y1 at=$&t2e
    let tau_a1_phase2_us = 0.7/ln(abs((y2a - y2e)/(y2b - y2e)))

    * watched levels over the last four cycles
    let tw = tstop - 4*tclk_c
    meas tran vdda avg v(xdut.vdda) from=$&tw to=$&tstop
    meas tran vinv avg v(xdut.vinv) from=$&tw to=$&tstop
    meas tran vboost avg v(xdut.vboost) from=$&tw to=$&tstop
    meas tran i_int1 avg i(v.xdut.vmeter_int1) from=$&tw to=$&tstop
    meas tran i_int2 avg i(v.xdut.vmeter_int2) from=$&tw to=$&tstop
    meas tran i_bias avg i(v.xdut.vmeter_bias) from=$&tw to=$&tstop
    meas tran i_vdd avg i(vsup) from=$&tw to=$&tstop
    let out_cm = (v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vinv)
    let int2_cm = (v(xdut.x2p) + v(xdut.x2n))/2 - v(xdut.vinv)
    meas tran out_cm_avg avg out_cm from=$&tw to=$&tstop
    meas tran out_cm_end find out_cm at=$&ts2
    meas tran int2_cm_end find int2_cm at=$&ts2
    let y1p_dev = v(xdut.xint1.y1p) - v(xdut.vinv)
    let y1n_dev = v(xdut.xint1.y1n) - v(xdut.vinv)
    let ty3 = ts2 - tclk_c
    let ty4 = tp2 - tclk_c
    meas tran ya find y1p_dev at=$&ts2
    meas tran yb find y1p_dev at=$&tp2
    meas tran yc find y1p_dev at=$&ty3
    meas tran yd find y1p_dev at=$&ty4
    meas tran ye find y1n_dev at=$&ts2
    meas tran yf find y1n_dev at=$&tp2
    meas tran yg find y1n_dev at=$&ty3
    meas tran yh find y1n_dev at=$&ty4
    let yall = vector(8)
    let yall[0] = abs(ya)
    let yall[1] = abs(yb)
    let yall[2] = abs(yc)
    let yall[3] = abs(yd)
    let yall[4] = abs(ye)
    let yall[5] = abs(yf)
    let yall[6] = abs(yg)
    let yall[7] = abs(yh)
    let y1_peak_mv = 1000*vecmax(yall)
    meas tran y1_max max y1p_dev from=$&tw to=$&tstop
    meas tran y1_min min y1p_dev from=$&tw to=$&tstop
    let y1_excursion_mv = 1000*max(abs(y1_max), abs(y1_min))

    * off level of the boosted phases, highest over the off half of cycle k2
    * The windows start 1 us after the CLK edge, because the phases lag CLK by over 0.3 us at slow.
    let phase1_off_from = ten_c + k2*tclk_c + 1u
    let phase1_off_to = ten_c + tclk_c/2 + k2*tclk_c - 0.2u
    let phase2_off_from = phase1_off_to + 1.2u
    let phase2_off_to = ten_c + (k2 + 1)*tclk_c - 0.2u
    meas tran p1b_off max v(xdut.p1b) from=$&phase1_off_from to=$&phase1_off_to
    meas tran p1eb_off max v(xdut.p1eb) from=$&phase1_off_from to=$&phase1_off_to
    meas tran p2b_off max v(xdut.p2b) from=$&phase2_off_from to=$&phase2_off_to
    meas tran p2eb_off max v(xdut.p2eb) from=$&phase2_off_from to=$&phase2_off_to

    set probe_vdda = "$&vdda"
    set probe_vinv = "$&vinv"

    let vdda_v = vdda
    let i_int1_na = 1e9*i_int1
    let i_int2_na = 1e9*i_int2
    let i_bias_na = 1e9*i_bias
    let i_vdd_na = -1e9*i_vdd
    let out_cm_mv = 1000*out_cm_avg
    let out_cm_end_mv = 1000*out_cm_end
    let int2_cm_end_mv = 1000*int2_cm_end
    let p1b_off_mv = 1000*p1b_off
    let p1eb_off_mv = 1000*p1eb_off
    let p2b_off_mv = 1000*p2b_off
    let p2eb_off_mv = 1000*p2eb_off
    echo "vdda = $&vdda_v"
    echo "vinv = $&vinv"
    echo "vboost = $&vboost"
    echo "i_int1_na = $&i_int1_na"
    echo "i_int2_na = $&i_int2_na"
    echo "i_bias_na = $&i_bias_na"
    echo "i_vdd_na = $&i_vdd_na"
    echo "tau_a2_phase1_us = $&tau_a2_phase1_us"
    echo "tau_a1_phase2_us = $&tau_a1_phase2_us"
    echo "y1_peak_mv = $&y1_peak_mv"
    echo "y1_excursion_mv = $&y1_excursion_mv"
    echo "out_cm_mv = $&out_cm_mv"
    echo "out_cm_end_mv = $&out_cm_end_mv"
    echo "int2_cm_end_mv = $&int2_cm_end_mv"
    echo "p1b_off_mv = $&p1b_off_mv"
    echo "p1eb_off_mv = $&p1eb_off_mv"
    echo "p2b_off_mv = $&p2b_off_mv"
    echo "p2eb_off_mv = $&p2eb_off_mv"
  end

  * SECOND RUN, STATE KICKED NEGATIVE
  alter @ikick[pulse] = [ 0 $kick_negative $kick_time 20n 20n $kick_width 1 ]
  tran 20n $&tstop 0 40n uic
  let held = v(xdut.x1p) - v(xdut.x1n) - v(xdut.xint1.x2p) + v(xdut.xint1.x2n)
  let out = v(xdut.x1p) - v(xdut.x1n)
  let x2 = v(xdut.xint1.x2p) - v(xdut.xint1.x2n)
  meas tran ha1 find held at=$&ts1
  meas tran hb1 find held at=$&ts1b
  meas tran ha2 find held at=$&ts2
  meas tran hb2 find held at=$&ts2b
  meas tran oa2 find out at=$&ts2
  meas tran xa2 find x2 at=$&ts2

  * EFFECTIVE GAIN
  * The state is read as the voltage across CF, so that A2's gain drifting with the common mode
  * does not read as a leak. Each end is the mean of two cycles, which halves the solver's noise.
  let d1 = $start_first - (ha1 + hb1)/2
  let d2 = $end_first - (ha2 + hb2)/2
  let retention = (d2/d1)^(1/span)
  let aeff_db = 20*log10((1/32)/abs(1 - retention))
  let a2_gain_db = 20*log10(abs(($out_first - oa2)/($x2_first - xa2)))
  let state_mv = 1000*d2
  let tw = tstop - 4*tclk_c
  meas tran vdda_now avg v(xdut.vdda) from=$&tw to=$&tstop
  if $condition < 2
    echo "aeff_db = $&aeff_db"
    echo "retention = $&retention"
    echo "state_mv = $&state_mv"
    echo "a2_gain_db = $&a2_gain_db"
    set aeff_main = "$&aeff_db"
    let gain_main = a2_gain_db
    set gain_main = "$&gain_main"
  else
    let gain_second = a2_gain_db
    let aeff_slope = ($aeff_main - aeff_db)/($gain_main - gain_second)
    echo "trim_code_second = $code_second"
    echo "vdda_second = $&vdda_now"
    echo "aeff_db_second = $&aeff_db"
    echo "a2_gain_db_second = $&a2_gain_db"
    echo "aeff_slope = $&aeff_slope"
  end
  let next = $condition + 1
  set condition = "$&next"
end

* X1 CAPACITANCE
* The probe alone matters in this short run, on its last two triangle slopes.
alter vprobe_vdda dc = $probe_vdda
alter vprobe_vinv dc = $probe_vinv
alter @ven[pulse] = [ 0 0 0 20n 20n 1 2 ]
alter vclkgate dc = 0
tran 10n 1.2u 0 10n uic
let tp_up = 900n
let tp_down = 1100n
meas tran ix_up find i(vprobe_x1) at=$&tp_up
meas tran ix_down find i(vprobe_x1) at=$&tp_down
meas tran iyp_up find i(vprobe_y1p) at=$&tp_up
meas tran iyp_down find i(vprobe_y1p) at=$&tp_down
meas tran iyn_up find i(vprobe_y1n) at=$&tp_up
meas tran iyn_down find i(vprobe_y1n) at=$&tp_down
let slope = 20m/200n
let c_x1_total = abs(ix_up - ix_down)/(2*slope)
let c_x1_y1p = abs(iyp_up - iyp_down)/(2*slope)
let c_x1_y1n = abs(iyn_up - iyn_down)/(2*slope)
let x1_cap_ff = 1e15*(c_x1_total - c_x1_y1p - c_x1_y1n) + 5
let x1_y1_residual_ff = 1e15*(c_x1_y1p - c_x1_y1n)
echo "x1_cap_ff = $&x1_cap_ff"
echo "x1_y1_residual_ff = $&x1_y1_residual_ff"
.endc
.end
