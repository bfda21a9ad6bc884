Lisdra int1: CDS integrator effective gain with the feedback toggling every cycle
.param vin_fs=0 ten=1e-6 supply_t0={vdd} tramp=1e-9
.param cycles=22 kfirst=13 kick_start=2 kick_cycles=2 kick=160u
.param slope=0 trim_step=2 $ slope=1 adds the second trim code for the slope of A_eff against gain
.csparam cycles_c = {cycles}
.csparam kfirst_c = {kfirst}
.csparam kick_start_c = {kick_start}
.csparam kick_cycles_c = {kick_cycles}
.csparam kick_c = {kick}
.csparam slope_c = {slope}
.csparam trim_step_c = {trim_step}
.include $ROOT/benches/fixture.inc

.include $ROOT/benches/int1_slice.inc

xdut vdd vddh 0 vinp vinn vrefp vrefn clk en trim0 trim1 trim2 trim3 q qn dout imon int1_slice

* FEEDBACK BITS AND STATE KICK
* Q toggles every cycle from the first, with the same sequence in both runs. The state is set
* by a differential input current over cycles 2 and 3, once VBOOST is within 7% and the
* common-mode loop has taken most of the start-up error out, positive in the first run and
* negative in the second. The difference of the two runs is then the decaying state alone.
bq q 0 v = {vdd} * (1 - v(toggle_wave))
bqn qn 0 v = {vdd} * v(toggle_wave)
ikick vinn vinp pwl(0 0 {ten + kick_start*tclk} 0 {ten + kick_start*tclk + 20n} {kick}
+ {ten + (kick_start + kick_cycles)*tclk} {kick} {ten + (kick_start + kick_cycles)*tclk + 20n} 0)

* X1 PROBE
* A copy of what int1 hangs on X1P (A1, its neutralizing PMOS, the two off X1 switches) with X1
* driven by a triangle about VINV and both outputs held at VINV. At equal X1 voltage on the
* rising and falling slopes the conductive currents cancel and the rest is C times the slope,
* and at equal slope the capacitive currents cancel and the rest is gm. A second triangle on
* Y1P with X1 held gives the output conductance, and with it A1's gain at its trip point.
* Its supplies and triangle stay at zero during the runs, because a running triangle puts a
* breakpoint every 200 ns into every transient. They take the measured VDDA, WELL and VINV for a
* short run of its own at the end.
vprobe_vdda vdda_probe 0 dc 0
vprobe_well well_probe 0 dc 0
vprobe_vinv vinv_probe 0 dc 0
vprobe_x1 x1_probe vinv_probe pwl(0 0 200n 0 400n 0 600n 0 800n 0 1000n 0 1200n 0)
vprobe_y1p y1p_probe vinv_probe pwl(0 0 200n 0 400n 0 600n 0 800n 0 1000n 0 1200n 0)
vprobe_y1n y1n_probe vinv_probe dc 0
xprobe_a1 x1_probe vinv_probe y1p_probe y1n_probe vdda_probe 0 well_probe inv_amp units=2
xprobe_q y1n_probe x1_probe y1n_probe vdda_probe sg13_lv_pmos w=10.6u l=0.13u ng=2 ad=1.8p as=1.8p pd=11.3u ps=11.3u
xprobe_s1 vinv_probe 0 x1_probe 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xprobe_s2 vinv_probe 0 x1_probe 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* The slow corner stopped on "timestep too small" at clock edges with the default gmin.
.option gmin=1e-14

.include $ROOT/benches/trim_search.inc

.save v(xdut.vdda) v(xdut.vinv) v(xdut.well) v(xdut.x1p) v(xdut.x1n) v(clk)
.save v(xdut.xint1.x1p) v(xdut.xint1.x1n) v(xdut.xint1.y1p) v(xdut.xint1.y1n)
.save v(xdut.xint1.x2p) v(xdut.xint1.x2n) v(xdut.x2p) v(xdut.x2n) v(xdut.vboost)
.save v(xdut.p1b) v(xdut.p2b) v(xdut.p1eb) v(xdut.p2eb)
.save i(vsup) i(v.xdut.vmeter_int1) i(v.xdut.vmeter_int2) i(v.xdut.vmeter_bias)
.save i(vprobe_x1) i(vprobe_y1p) i(vprobe_y1n)

.control
let tstop = ten_c + (cycles_c + 1)*tclk_c
let k1 = kfirst_c
let k2 = cycles_c - 1
let count = k2 - k1 + 1
let ts1 = ten_c + (k1 + 1)*tclk_c - 0.15u
let ts2 = ten_c + (k2 + 1)*tclk_c - 0.15u
let ts2b = ts2 - tclk_c
let tp2 = ten_c + tclk_c/2 + k2*tclk_c - 0.25u
let tp2b = tp2 - tclk_c
let tw = tstop - 4*tclk_c
let kick_on = ten_c + kick_start_c*tclk_c
let kick_on_end = kick_on + 20n
let kick_off = ten_c + (kick_start_c + kick_cycles_c)*tclk_c
let kick_off_end = kick_off + 20n
let kick_negative = -kick_c

* SECOND CONDITION
* Only with slope=1: the same pair of runs with the trim code moved by trim_step, which moves
* VDDA and with it both amplifiers' gain, gives the slope of A_eff against A2's loaded gain.
let code_second = $best_code + trim_step_c
if code_second < 0
  let code_second = $best_code - trim_step_c
end
set code_second = "$&code_second"
let last_condition = 1 + slope_c
set last_condition = "$&last_condition"

set condition = 1
while $condition <= $last_condition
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
  alter @ikick[pwl] = [ 0 0 $&kick_on 0 $&kick_on_end $&kick_c $&kick_off $&kick_c $&kick_off_end 0 ]
  tran 20n $&tstop 0 40n uic
  set plot_first = $curplot
  let held = v(xdut.x1p) - v(xdut.x1n) - v(xdut.xint1.x2p) + v(xdut.xint1.x2n)
  let out = v(xdut.x1p) - v(xdut.x1n)
  let x2 = v(xdut.xint1.x2p) - v(xdut.xint1.x2n)
  let held_at = vector(count)
  let index = 0
  while index < count
    let at = ts1 + index*tclk_c
    meas tran held_now find held at=$&at
    let held_at[index] = held_now
    let index = index + 1
  end
  meas tran oa2 find out at=$&ts2
  meas tran xa2 find x2 at=$&ts2
  set out_first = "$&oa2"
  set x2_first = "$&xa2"

  if $condition = 1
    let x1 = v(xdut.xint1.x1p) - v(xdut.xint1.x1n)
    let y1 = v(xdut.xint1.y1p) - v(xdut.xint1.y1n)

    * SETTLING
    * A2 settles OUT once CT reaches X2 in phase 1, and A1 settles Y1 once Cs and CT reach X1 in
    * phase 2, both timed from the later of the phase's two boosted edges in cycle k2, because
    * the phases lag CLK by over 0.3 us at slow. The output is sampled every 0.1 us and tau is
    * fitted on the tail, from the last step still above 30 uV back to a step about half as far
    * from the edge, which leaves out slewing. A tail whose steps change sign or grow prints
    * nothing, because no time constant describes it.
    let half = vdd_c
    let phase1_from = ten_c + tclk_c/2 + k2*tclk_c
    let phase2_from = ten_c + k2*tclk_c
    meas tran edge1 when v(xdut.p1b)=$&half rise=1 from=$&phase1_from
    meas tran edge1e when v(xdut.p1eb)=$&half rise=1 from=$&phase1_from
    meas tran edge2 when v(xdut.p2b)=$&half rise=1 from=$&phase2_from
    meas tran edge2e when v(xdut.p2eb)=$&half rise=1 from=$&phase2_from
    let samples = 28
    let spacing = 0.1u
    foreach which 1 2
      let trace = vector(samples)
      let index = 0
      while index < samples
        if $which = 1
          let at = max(edge1, edge1e) + 0.1u + index*spacing
          meas tran sample find out at=$&at
        else
          let at = max(edge2, edge2e) + 0.3u + index*spacing
          meas tran sample find y1 at=$&at
        end
        let trace[index] = sample
        let index = index + 1
      end
      let steps = trace[1,samples - 1] - trace[0,samples - 2]
      let last = samples - 2
      while last > 0
        if abs(steps[last]) > 30u
          break
        end
        let last = last - 1
      end
      let first = floor(last/2)
      let fitted = 0
      if last - first >= 2
        let clean = 1
        let index = first
        while index < last
          if steps[index]*steps[index + 1] <= 0
            let clean = 0
          end
          if abs(steps[index + 1]) >= abs(steps[index])
            let clean = 0
          end
          let index = index + 1
        end
        if clean = 1
          let ratio = steps[first]/steps[last]
          let tau_us = 1e6*(last - first)*spacing/ln(ratio)
          let fitted = 1
        end
      end
      if fitted = 1
        if $which = 1
          echo "tau_a2_phase1_us = $&tau_us"
        else
          echo "tau_a1_phase2_us = $&tau_us"
        end
      else
        echo "no settling fit in phase $which, the tail does not decay as one exponential"
      end
    end

    * WATCHED LEVELS OVER THE LAST FOUR CYCLES
    meas tran vdda avg v(xdut.vdda) from=$&tw to=$&tstop
    meas tran vinv avg v(xdut.vinv) from=$&tw to=$&tstop
    meas tran well avg v(xdut.well) from=$&tw to=$&tstop
    meas tran vboost avg v(xdut.vboost) from=$&tw to=$&tstop
    meas tran vdda_max max v(xdut.vdda) from=$&tw to=$&tstop
    meas tran vdda_min min v(xdut.vdda) from=$&tw to=$&tstop
    meas tran i_int1 avg i(v.xdut.vmeter_int1) from=$&tw to=$&tstop
    meas tran i_int2 avg i(v.xdut.vmeter_int2) from=$&tw to=$&tstop
    meas tran i_bias avg i(v.xdut.vmeter_bias) from=$&tw to=$&tstop
    meas tran i_vdd avg i(vsup) from=$&tw to=$&tstop
    let out_cm = (v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vinv)
    let int2_cm = (v(xdut.x2p) + v(xdut.x2n))/2 - v(xdut.vinv)
    meas tran out_cm_avg avg out_cm from=$&tw to=$&tstop
    meas tran out_cm_end find out_cm at=$&ts2
    meas tran int2_cm_end find int2_cm at=$&ts2

    * Y1 PEAK
    * Each side against VINV at the end of both phases of the last two cycles.
    let y1p_dev = v(xdut.xint1.y1p) - v(xdut.vinv)
    let y1n_dev = v(xdut.xint1.y1n) - v(xdut.vinv)
    let y1_times = vector(4)
    let y1_times[0] = ts2
    let y1_times[1] = ts2b
    let y1_times[2] = tp2
    let y1_times[3] = tp2b
    let y1_peak = 0
    let index = 0
    while index < 4
      let at = y1_times[index]
      meas tran yp_at find y1p_dev at=$&at
      meas tran yn_at find y1n_dev at=$&at
      let y1_peak = max(y1_peak, max(abs(yp_at), abs(yn_at)))
      let index = index + 1
    end
    meas tran y1_max max y1p_dev from=$&tw to=$&tstop
    meas tran y1_min min y1p_dev from=$&tw to=$&tstop

    * OFF LEVELS OF THE BOOSTED PHASES
    * Highest level over the off half of cycle k2, from 1 us after the CLK edge, because the
    * phases lag CLK by over 0.3 us at slow.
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
    set probe_well = "$&well"

    let vdda_ripple_mv = 1000*(vdda_max - vdda_min)
    let i_int1_na = 1e9*i_int1
    let i_int2_na = 1e9*i_int2
    let i_bias_na = 1e9*i_bias
    let i_vdd_na = -1e9*i_vdd
    let out_cm_mv = 1000*out_cm_avg
    let out_cm_end_mv = 1000*out_cm_end
    let int2_cm_end_mv = 1000*int2_cm_end
    let y1_peak_mv = 1000*y1_peak
    let y1_excursion_mv = 1000*max(abs(y1_max), abs(y1_min))
    let p1b_off_mv = 1000*p1b_off
    let p1eb_off_mv = 1000*p1eb_off
    let p2b_off_mv = 1000*p2b_off
    let p2eb_off_mv = 1000*p2eb_off
    echo "vdda = $&vdda"
    echo "vdda_ripple_mv = $&vdda_ripple_mv"
    echo "vinv = $&vinv"
    echo "well = $&well"
    echo "vboost = $&vboost"
    echo "i_int1_na = $&i_int1_na"
    echo "i_int2_na = $&i_int2_na"
    echo "i_bias_na = $&i_bias_na"
    echo "i_vdd_na = $&i_vdd_na"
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
  alter @ikick[pwl] = [ 0 0 $&kick_on 0 $&kick_on_end $&kick_negative $&kick_off $&kick_negative $&kick_off_end 0 ]
  tran 20n $&tstop 0 40n uic
  let held = v(xdut.x1p) - v(xdut.x1n) - v(xdut.xint1.x2p) + v(xdut.xint1.x2n)
  let out = v(xdut.x1p) - v(xdut.x1n)
  let x2 = v(xdut.xint1.x2p) - v(xdut.xint1.x2n)
  let held_at = vector(count)
  let index = 0
  while index < count
    let at = ts1 + index*tclk_c
    meas tran held_now find held at=$&at
    let held_at[index] = held_now
    let index = index + 1
  end
  meas tran oa2 find out at=$&ts2
  meas tran xa2 find x2 at=$&ts2

  * EFFECTIVE GAIN
  * The state is the difference of the two runs' voltage across CF, read at the end of every
  * phase 1 from k1 to k2, so that A2's gain drifting with the common mode does not read as a
  * leak. The toggling feedback adds a few microvolts that alternate from cycle to cycle, so
  * neighbouring cycles are averaged first. The retention is the slope of a straight line
  * through those averages over their mean, which leaves the solver's noise of about a
  * microvolt well under the 30 uV a cycle that 60 dB allows on a 40 mV state.
  let state = {$plot_first}.held_at - held_at
  let state_pairs = (state[0,count - 2] + state[1,count - 1])/2
  let cycle_pairs = vector(count - 1) + k1 + 0.5
  let cycle_offset = cycle_pairs - mean(cycle_pairs)
  let state_offset = state_pairs - mean(state_pairs)
  let drift = mean(cycle_offset*state_offset)/mean(cycle_offset*cycle_offset)
  let fit_error = state_offset - drift*cycle_offset
  let retention = 1 + drift/mean(state_pairs)
  let aeff_db = 20*log10((1/32)/abs(1 - retention))
  let a2_gain_db = 20*log10(abs(($out_first - oa2)/($x2_first - xa2)))
  let state_mv = 1000*mean(state_pairs)
  let fit_error_uv = 1e6*sqrt(mean(fit_error*fit_error))
  meas tran vdda_now avg v(xdut.vdda) from=$&tw to=$&tstop
  if $condition = 1
    echo "aeff_db = $&aeff_db"
    echo "retention = $&retention"
    echo "state_mv = $&state_mv"
    echo "fit_error_uv = $&fit_error_uv"
    echo "a2_gain_db = $&a2_gain_db"
    set aeff_main = "$&aeff_db"
    set gain_main = "$&a2_gain_db"
  else
    let aeff_slope = ($aeff_main - aeff_db)/($gain_main - a2_gain_db)
    echo "trim_code_second = $code_second"
    echo "vdda_second = $&vdda_now"
    echo "aeff_db_second = $&aeff_db"
    echo "a2_gain_db_second = $&a2_gain_db"
    echo "aeff_slope = $&aeff_slope"
  end
  let next = $condition + 1
  set condition = "$&next"
end

* X1 CAPACITANCE AND A1 GAIN
* The probe alone matters in these short runs, on their last two triangle slopes. A1's gain is
* taken here, because at slow A1 is still settling at the end of every phase of the main runs.
alter vprobe_vdda dc = $probe_vdda
alter vprobe_well dc = $probe_well
alter vprobe_vinv dc = $probe_vinv
alter @vprobe_x1[pwl] = [ 0 -10m 200n 10m 400n -10m 600n 10m 800n -10m 1000n 10m 1200n -10m ]
alter @ven[pulse] = [ 0 0 0 20n 20n 1 2 ]
alter vclkgate dc = 0
tran 10n 1.2u 0 10n uic
let ramp_rate = 20m/200n
let probe_times = vector(6)
let probe_times[0] = 900n
let probe_times[1] = 1100n
let probe_times[2] = 850n
let probe_times[3] = 950n
let probe_times[4] = 1050n
let probe_times[5] = 1150n
let x1_current = vector(6)
let y1p_current = vector(6)
let y1n_current = vector(6)
let index = 0
while index < 6
  let at = probe_times[index]
  meas tran probe_x1 find i(vprobe_x1) at=$&at
  meas tran probe_y1p find i(vprobe_y1p) at=$&at
  meas tran probe_y1n find i(vprobe_y1n) at=$&at
  let x1_current[index] = probe_x1
  let y1p_current[index] = probe_y1p
  let y1n_current[index] = probe_y1n
  let index = index + 1
end
let c_x1_total = abs(x1_current[0] - x1_current[1])/(2*ramp_rate)
let c_x1_y1p = abs(y1p_current[0] - y1p_current[1])/(2*ramp_rate)
let c_x1_y1n = abs(y1n_current[0] - y1n_current[1])/(2*ramp_rate)
let a1_gm = abs(y1p_current[3] + y1p_current[4] - y1p_current[2] - y1p_current[5])/(2*10m)
let x1_cap_ff = 1e15*(c_x1_total - c_x1_y1p - c_x1_y1n) + 5
let x1_y1_residual_ff = 1e15*(c_x1_y1p - c_x1_y1n)
echo "x1_cap_ff = $&x1_cap_ff"
echo "x1_y1_residual_ff = $&x1_y1_residual_ff"
set probe_gm = "$&a1_gm"

alter @vprobe_x1[pwl] = [ 0 0 200n 0 400n 0 600n 0 800n 0 1000n 0 1200n 0 ]
alter @vprobe_y1p[pwl] = [ 0 -10m 200n 10m 400n -10m 600n 10m 800n -10m 1000n 10m 1200n -10m ]
tran 10n 1.2u 0 10n uic
let output_current = vector(4)
let index = 0
while index < 4
  let at = 850n + index*100n
  meas tran probe_y1p find i(vprobe_y1p) at=$&at
  let output_current[index] = probe_y1p
  let index = index + 1
end
let a1_gds = abs(output_current[1] + output_current[2] - output_current[0] - output_current[3])/(2*10m)
let a1_gain_db = 20*log10($probe_gm/a1_gds)
let a1_gm_us = 1e6*$probe_gm
echo "a1_gm_us = $&a1_gm_us"
echo "a1_gain_db = $&a1_gain_db"
.endc
.end
