Lisdra int2 gain: loaded gain of INT2's amplifier over its output swing, held in phase 2
.param vin_fs=0 ten=1e-6 supply_t0={vdd} tramp=1e-9
.include $ROOT/benches/fixture.inc

* AMPLIFIER SLICE
* Both integrators with their real loads and the trimmed header, with the phases and the DAC's Q
* from the bench, as in the stability bench.
.subckt int2_slice VDD VDDH VSS VINP VINN VREFP VREFN EN TRIM0 TRIM1 TRIM2 TRIM3 Q QN IMON
+ P1B P2B P1EB P2EB P1BN P2BN STROBE DOUT
xheader VDD VDDH VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VDDA VDDR VDDD WELL WELLR header
xreplica VDDR IMON VSS WELLR replica
xbias VDDA VSS VINV WELL bias
xint1 VINP VINN VFBP VFBN X1P X1N VINV VDDA VSS P1B P2B P1EB P2EB P1BN P2BN VREFP WELL int1
xint2 X1P X1N VFBP VFBN X2P X2N VINV VDDA VSS P1B P2B P1EB P2EB WELL int2
xdac Q QN VFBP VFBN VREFP VREFN VDDD VSS dac
xcomparator X2P X2N STROBE DECISION DECISIONN VDDD VSS comparator
xshifter DECISION DECISIONN EN DOUT VDDD VDDH VSS level_shifter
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
cw_p1bn P1BN VSS 10f
cw_p2bn P2BN VSS 10f
.ends int2_slice

xdut vdd vddh 0 vinp vinn vrefp vrefn en trim0 trim1 trim2 trim3 q qn imon
+ p1b p2b p1eb p2eb p1bn p2bn strobe dout int2_slice

* HELD PHASE
* Phase 2, in which INT2 integrates with C_S2A and the CMFB sense capacitors on it and settles
* to the level the comparator strobes.
vphase1 phase1_s 0 dc 0
vphase2 phase2_s 0 dc {2*vdd}
rp1b phase1_s p1b 1k
rp1eb phase1_s p1eb 1k
rp2b phase2_s p2b 1k
rp2eb phase2_s p2eb 1k
bphase1n phase1n_s 0 v = {vddh} * (1 - v(phase1_s) / (2 * vdd))
bphase2n phase2n_s 0 v = {vddh} * (1 - v(phase2_s) / (2 * vdd))
rp1bn phase1n_s p1bn 1k
rp2bn phase2n_s p2bn 1k
vstrobe strobe_s 0 dc 0
rstrobe strobe_s strobe 1k
vq q 0 dc {vdd}
vqn qn 0 dc 0

* DC PATHS
* INT1 as in the stability bench. The INT2 plate islands that float in phase 2 get 1 TOhm to VINV.
la1p xdut.xint1.y1p xdut.xint1.x1p 1g
la1n xdut.xint1.y1n xdut.xint1.x1n 1g
la2p xdut.x1p xdut.xint1.x2p 1g
la2n xdut.x1n xdut.xint1.x2n 1g
rkeep_shared xdut.xint2.xcm.shared xdut.vinv 1t
rkeep_leftbp xdut.xint2.leftbp xdut.vinv 1t
rkeep_leftbn xdut.xint2.leftbn xdut.vinv 1t

* INT2 OPERATING POINT
* Each virtual ground is driven to its own output less vshift, through an inductor. The buffer
* supplies the leakage of the off switches at the virtual ground, which at ff and 70 C would
* otherwise load the output. The control section sets vshift to reach each output level.
eservo_p servo_p 0 xdut.x2p 0 1
vshift_p servo_p drive_p dc 0 ac 0
lint2p drive_p xdut.xint2.xp 1g
eservo_n servo_n 0 xdut.x2n 0 1
vshift_n servo_n drive_n dc 0 ac 0
lint2n drive_n xdut.xint2.xn 1g

.save v(xdut.vdda) v(xdut.vinv) v(xdut.x2p) v(xdut.x2n) v(xdut.xint2.xp) v(xdut.xint2.xn)

.include $ROOT/benches/trim_search.inc

.control
* EN held high for the operating point, so VDDA comes from the header at the code the search kept
alter @ven[pulse] = [ $&vddh_c $&vddh_c 0 20n 20n 1 2 ]
let high = 2*vdd_c
alter vphase2 dc = $&high
set worst_db = 100
set swing_db = 100
set lost = 0

* Loop state is kept in variables, because every analysis starts a new plot. An analysis that
* fails leaves the const plot current, and then no gain is printed, so the row fails.
foreach side 0 1 -1
  * OUTPUT LEVEL
  * Secant steps on vshift until each output is within 20 uV of VINV plus or minus 35 mV.
  let target = 35e-3*$side
  let shift_n = -target
  set target = "$&target"
  set shift_p = "$&target"
  set shift_n = "$&shift_n"
  set step = 0
  set settled = 0
  while $step < 8
    alter vshift_p dc = $shift_p
    alter vshift_n dc = $shift_n
    op
    strcmp unsolved $curplot const
    if $unsolved eq 0
      set lost = 1
      break
    end
    let miss_p = v(xdut.x2p) - v(xdut.vinv) - ($target)
    let miss_n = v(xdut.x2n) - v(xdut.vinv) + ($target)
    let slope_p = 1
    let slope_n = 1
    if $step > 0
      let slope_p = (miss_p - ($last_miss_p))/(($shift_p) - ($last_shift_p))
      let slope_n = (miss_n - ($last_miss_n))/(($shift_n) - ($last_shift_n))
    end
    let next_p = $shift_p - miss_p/slope_p
    let next_n = $shift_n - miss_n/slope_n
    let vdda_v = v(xdut.vdda)
    let vinv_v = v(xdut.vinv)
    set vdda_level = "$&vdda_v"
    set vinv_level = "$&vinv_v"
    set last_shift_p = $shift_p
    set last_shift_n = $shift_n
    set last_miss_p = "$&miss_p"
    set last_miss_n = "$&miss_n"
    set shift_p = "$&next_p"
    set shift_n = "$&next_n"
    if abs(miss_p) < 20e-6 and abs(miss_n) < 20e-6
      set settled = 1
    end
    destroy all
    let next_step = $step + 1
    set step = "$&next_step"
    if $settled eq 1
      break
    end
  end
  if $lost eq 1
    echo "side $side: operating point failed"
    break
  end
  if $settled eq 0
    echo "side $side: output level not reached, misses $last_miss_p $last_miss_n V"
    set lost = 1
    break
  end
  echo "side $side: $step operating points, output misses $last_miss_p $last_miss_n V"

  * LOADED GAIN
  * The shift of the last operating point is still applied. At 1 mHz the capacitors are open and
  * the inductors shorted, so the ratio is the slope of the amplifier with its DC loads.
  alter vshift_p acmag = 1
  alter vshift_n acmag = 1
  alter vshift_n acphase = 180
  ac lin 1 1m 1m
  strcmp unsolved $curplot const
  if $unsolved eq 0
    echo "side $side: ac analysis failed"
    set lost = 1
    break
  end
  let gain_db = db(mag(v(xdut.x2p) - v(xdut.x2n))/mag(v(xdut.xint2.xp) - v(xdut.xint2.xn)))
  set gain_db = "$&gain_db"
  alter vshift_p acmag = 0
  alter vshift_n acmag = 0
  destroy all
  echo "side $side: gain $gain_db dB"

  if $side eq 0
    set zero_db = $gain_db
    set vdda = $vdda_level
    set vinv = $vinv_level
  else
    if $gain_db < $swing_db
      set swing_db = $gain_db
    end
  end
  if $gain_db < $worst_db
    set worst_db = $gain_db
  end
end

if $lost eq 0
  echo "vdda = $vdda"
  echo "vinv = $vinv"
  echo "int2_gain_zero_db = $zero_db"
  echo "int2_gain_swing_db = $swing_db"
  echo "int2_gain_db = $worst_db"
end
.endc
.end
