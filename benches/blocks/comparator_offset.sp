Lisdra comparator offset: bisection on the first strobe, at two input common modes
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

* OFFSET
* Bisection on the first strobe, which sees INP - INN = -vd. With mismatch models this gives
* the offset of the draw. INT2's output sits near VINV, so 0.15 V is taken beside mid-rail.
set worst = 0
foreach cm 150 250
  let cmvalue = $cm * 1m
  alterparam vcm = $&cmvalue
  set low = -0.04
  set high = 0.04
  repeat 13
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
  echo "offset_cm{$cm}_mv = $&offsetmv"
  let worstnew = max($worst, abs(offsetmv))
  set worst = "$&worstnew"
end
echo "offset_abs_mv = $worst"
.endc
.end
