Lisdra int1: CDS integrator effective gain with the feedback toggling every cycle
.param vin_fs=0 ten=1e-6 supply_t0={vdd} tramp=1e-9 cycles=40 kfirst=15
.csparam cycles_c = {cycles}
.csparam kfirst_c = {kfirst}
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
* by a differential input current over cycles 8 to 11, after the booster and VDDA are up, positive
* in the first run and negative in the second. The difference of the two runs is then the
* decaying state alone.
vq q 0 pulse({vdd} 0 {ten + tclk/2 + 0.3u} 20n 20n {tclk - 20n} {2*tclk})
vqn qn 0 pulse(0 {vdd} {ten + tclk/2 + 0.3u} 20n 20n {tclk - 20n} {2*tclk})
ikick vinn vinp pulse(0 80u {ten + 8*tclk} 20n 20n {4*tclk - 20n} 1)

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
.save i(vsup) i(v.xdut.vmeter_int1) i(v.xdut.vmeter_int2) i(v.xdut.vmeter_bias)
.save i(vprobe_x1) i(vprobe_y1p) i(vprobe_y1n)

.control
let tstop = ten_c + (cycles_c + 1)*tclk_c
let k1 = kfirst_c
let k2 = cycles_c - 1
let ts1 = ten_c + (k1 + 1)*tclk_c - 0.15u
let ts2 = ten_c + (k2 + 1)*tclk_c - 0.15u

* FIRST RUN, STATE KICKED POSITIVE
tran 20n $&tstop 0 40n uic
let out = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.xint1.x2p) - v(xdut.xint1.x2n)
let held = out - x2
meas tran held_first_k1 find held at=$&ts1
meas tran held_first_k2 find held at=$&ts2
meas tran out_first_k2 find out at=$&ts2
meas tran x2_first_k2 find x2 at=$&ts2
set held_first_k1 = "$&held_first_k1"
set held_first_k2 = "$&held_first_k2"
set out_first_k2 = "$&out_first_k2"
set x2_first_k2 = "$&x2_first_k2"

* settling of A2 in phase 1 and of A1 in phase 2, on the step of cycle k2
let y1 = v(xdut.xint1.y1p) - v(xdut.xint1.y1n)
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

* watched levels over the last eight cycles
let tw = tstop - 8*tclk_c
meas tran vdda avg v(xdut.vdda) from=$&tw to=$&tstop
meas tran vinv avg v(xdut.vinv) from=$&tw to=$&tstop
meas tran vboost avg v(xdut.vboost) from=$&tw to=$&tstop
meas tran i_int1 avg i(v.xdut.vmeter_int1) from=$&tw to=$&tstop
meas tran i_int2 avg i(v.xdut.vmeter_int2) from=$&tw to=$&tstop
meas tran i_bias avg i(v.xdut.vmeter_bias) from=$&tw to=$&tstop
meas tran i_vdd avg i(vsup) from=$&tw to=$&tstop
meas tran out_cm_p avg v(xdut.x1p) from=$&tw to=$&tstop
meas tran out_cm_n avg v(xdut.x1n) from=$&tw to=$&tstop
let y1p_dev = v(xdut.xint1.y1p) - v(xdut.vinv)
let y1n_dev = v(xdut.xint1.y1n) - v(xdut.vinv)
let ty1 = ten_c + (k2 + 1)*tclk_c - 0.15u
let ty2 = ten_c + tclk_c/2 + k2*tclk_c - 0.25u
let ty3 = ty1 - tclk_c
let ty4 = ty2 - tclk_c
meas tran ya find y1p_dev at=$&ty1
meas tran yb find y1p_dev at=$&ty2
meas tran yc find y1p_dev at=$&ty3
meas tran yd find y1p_dev at=$&ty4
meas tran ye find y1n_dev at=$&ty1
meas tran yf find y1n_dev at=$&ty2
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

set probe_vdda = "$&vdda"
set probe_vinv = "$&vinv"

let vdda_v = vdda
let i_int1_na = 1e9*i_int1
let i_int2_na = 1e9*i_int2
let i_bias_na = 1e9*i_bias
let i_vdd_na = -1e9*i_vdd
let out_cm_mv = 1000*((out_cm_p + out_cm_n)/2 - vinv)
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

* SECOND RUN, STATE KICKED NEGATIVE
let tkick = ten_c + 8*tclk_c
let pwkick = 4*tclk_c - 20n
alter @ikick[pulse] = [ 0 -80u $&tkick 20n 20n $&pwkick 1 ]
tran 20n $&tstop 0 40n uic
let out = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.xint1.x2p) - v(xdut.xint1.x2n)
let held = out - x2
meas tran held_second_k1 find held at=$&ts1
meas tran held_second_k2 find held at=$&ts2
meas tran out_second_k2 find out at=$&ts2
meas tran x2_second_k2 find x2 at=$&ts2

* EFFECTIVE GAIN
* The state is read as the voltage across CF, so that A2's gain drifting with the settling common
* mode does not read as a leak.
let d1 = $held_first_k1 - held_second_k1
let d2 = $held_first_k2 - held_second_k2
let retention = (d2/d1)^(1/(k2 - k1))
let aeff = (1/32)/abs(1 - retention)
let aeff_db = 20*log10(aeff)
let a2_gain_db = 20*log10(abs(($out_first_k2 - out_second_k2)/($x2_first_k2 - x2_second_k2)))
let state_mv = 1000*d2
echo "aeff_db = $&aeff_db"
echo "retention = $&retention"
echo "state_mv = $&state_mv"
echo "a2_gain_db = $&a2_gain_db"

* X1 CAPACITANCE
* The probe alone matters in this short run, on its last two triangle slopes.
alter vprobe_vdda dc = $probe_vdda
alter vprobe_vinv dc = $probe_vinv
alter @ven[pulse] = [ 0 0 0 20n 20n 1 2 ]
alter @vclk[pulse] = [ 0 0 0 20n 20n 1 2 ]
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
