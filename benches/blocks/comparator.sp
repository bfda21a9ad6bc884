Lisdra comparator: decision time, offset, kickback and supply current
.param vcm=0.25 vd=1m period=7.8125u
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/dac.spice
.include $ROOT/cells/level_shifter.spice

* SUPPLIES
vsup vddsource 0 {vdd}
rsup vddsource vddpin 20
xswitch vddd 0 vddpin vddpin sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xdecap vddd 0 cap_cmim w=10u l=10u
vhost vddhsource 0 {vddh}
rhost vddhsource vddh 20
vcomparator vddd vcomp 0
ven en 0 {vddh}

* REFERENCES
vrefp refpsource 0 {vdd/2+0.2}
rrefp refpsource vrefp 1k
vrefn refnsource 0 {vdd/2-0.2}
rrefn refnsource vrefn 1k

* STROBE
* Two inverters on VDDD stand in for the clock generator's output stage.
vclock clock 0 pulse(0 {vdd} 1u 20n 20n 3.8u {period})
xclockp1 clockn clock vddd vddd sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclockn1 clockn clock 0 0 sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xclockp2 strobe clockn vddd vddd sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xclockn2 strobe clockn 0 0 sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u
cstrobe strobe 0 5f

* INPUTS
* INT2's output is modelled as 1 Mohm behind its 1.6 pF feedback capacitor. The
* differential input flips sign every cycle, midway through phase 1.
vinp inpsource 0 pulse({vcm-vd/2} {vcm+vd/2} 2.5u 20n 20n {period-20n} {2*period})
vinn innsource 0 pulse({vcm+vd/2} {vcm-vd/2} 2.5u 20n 20n {period-20n} {2*period})
rinp inpsource inp 1meg
rinn innsource inn 1meg
cinp inp 0 1.6p
cinn inn 0 1.6p

* DEVICE UNDER TEST
xdut inp inn strobe q qn vcomp 0 comparator
cwireq q 0 5f
cwireqn qn 0 5f

* NEXT STAGES
xdac q qn vfbp vfbn vrefp vrefn vddd 0 dac
xshifter q qn en dout vddd vddh 0 level_shifter
cfbp vfbp 0 130f
cfbn vfbn 0 130f
cdout dout 0 50f

.save v(strobe) v(q) v(qn) v(inp) v(inn) i(vcomparator)

.control
set worst = 0
set worstkick = 0
set fail = 0

* DECISION TIME
foreach cm 100 150 200 250 300
  foreach sign 1 -1
    let cmvalue = $cm * 1m
    alterparam vcm = $&cmvalue
    let vdvalue = $sign * 1m
    alterparam vd = $&vdvalue
    reset
    tran 2n 16.6u
    meas tran vhigh max v(strobe)
    let half = vhigh / 2
    meas tran tstrobe when v(strobe) = half rise=2
    if $sign > 0
      meas tran tq when v(q) = half rise=1 td=5u
    else
      meas tran tq when v(qn) = half rise=1 td=5u
    end
    meas tran qend find v(q) at=16.5u
    let dt = (tq - tstrobe) * 1e9
    let wrong = 0
    if $sign > 0
      echo "decision_pos_cm{$cm}_ns = $&dt"
      if qend < half
        let wrong = 1
      end
    else
      echo "decision_neg_cm{$cm}_ns = $&dt"
      if qend > half
        let wrong = 1
      end
    end
    let fails = $fail + wrong
    set fail = "$&fails"
    if $cm >= 150
      let worstnew = max($worst, dt)
      set worst = "$&worstnew"
    end

    * kickback during the second evaluation
    let tk0 = tstrobe - 10n
    let tk1 = tstrobe + 1u
    let difference = v(inp) - v(inn)
    meas tran vbefore find v(inp) at=tk0
    meas tran vmin min v(inp) from=tk0 to=tk1
    meas tran vmax max v(inp) from=tk0 to=tk1
    meas tran dbefore find difference at=tk0
    meas tran dmin min difference from=tk0 to=tk1
    meas tran dmax max difference from=tk0 to=tk1
    let kick = max(abs(vmax - vbefore), abs(vbefore - vmin)) * 1000
    let kickd = max(abs(dmax - dbefore), abs(dbefore - dmin)) * 1000
    let worstkicknew = max($worstkick, kick)
    set worstkick = "$&worstkicknew"
    if $cm = 250
      echo "kickback_common_cm250_mv = $&kick"
      echo "kickback_differential_cm250_mv = $&kickd"
    end
  end
end
echo "decision_ns = $worst"
echo "kickback_common_mv = $worstkick"
echo "wrong_decisions = $fail"

* SYSTEMATIC OFFSET
* Bisection on the first strobe, which sees INP - INN = -vd. With mismatch models this
* gives the offset of the draw.
alterparam vcm = 0.25
set low = -0.02
set high = 0.02
repeat 10
  let mid = ($low + $high) / 2
  set midvalue = "$&mid"
  let vdvalue = -mid
  alterparam vd = $&vdvalue
  reset
  tran 5n 3.5u
  meas tran vhigh max v(strobe)
  meas tran qfirst find v(q) at=3.4u
  if qfirst > vhigh / 2
    set high = "$midvalue"
  else
    set low = "$midvalue"
  end
end
let offsetmv = ($low + $high) / 2 * 1000
echo "offset_mv = $&offsetmv"

* SUPPLY CURRENT
* A 20 mV input that flips every cycle makes the latch and the SR latch switch each time.
alterparam vd = 20m
reset
tran 5n 32.25u
meas tran icomp avg i(vcomparator) from=1u to=32.25u
let current = icomp * 1e9
echo "current_na = $&current"
.endc
.end
