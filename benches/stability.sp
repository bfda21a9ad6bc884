Lisdra stability: phase margin of every amplifier loop, differential and common mode, in each clock phase
.param vin_fs=0 ten=1e-6 supply_t0={vdd} tramp=1e-9
.include $ROOT/benches/fixture.inc

* AMPLIFIER SLICE
* Both integrators with their real loads (INT2 on INT1's outputs, the comparator on INT2's, the
* DAC on the feedback plates) and the trimmed header, with the phases and the DAC's Q from the
* bench. The decision goes through the level shifter to DOUT as in the macro.
.subckt stability_slice VDD VDDH VSS VINP VINN VREFP VREFN EN TRIM0 TRIM1 TRIM2 TRIM3 Q QN IMON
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
.ends stability_slice

xdut vdd vddh 0 vinp vinn vrefp vrefn en trim0 trim1 trim2 trim3 q qn imon
+ p1b p2b p1eb p2eb p1bn p2bn strobe dout stability_slice

* HELD PHASE
* Phase 1 to start with. The control section swaps the levels for phase 2.
vphase1 phase1_s 0 dc {2*vdd}
vphase2 phase2_s 0 dc 0
rp1b phase1_s p1b 1k
rp1eb phase1_s p1eb 1k
rp2b phase2_s p2b 1k
rp2eb phase2_s p2eb 1k
bphase1n phase1n_s 0 v = {vddh} * (1 - v(phase1_s) / (2 * vdd))
bphase2n phase2n_s 0 v = {vddh} * (1 - v(phase2_s) / (2 * vdd))
rp1bn phase1n_s p1bn 1k
rp2bn phase2n_s p2bn 1k
vstrobe strobe_s 0 dc {vdd}
rstrobe strobe_s strobe 1k
vq q 0 dc {vdd}
vqn qn 0 dc 0

* DC PATHS
* In a held phase the virtual grounds touch only capacitors and gates, so the operating point has
* no solution of its own. An inductor from each amplifier output to its input puts the amplifier
* at its trip point with zero state, and opens below 10 Hz, far under every loop's crossover.
* A3 gets the same from CONTROL to CMSUM, because CINT is its only feedback. The plate islands
* that float in one phase get 1 TOhm to VINV.
la1p xdut.xint1.y1p xdut.xint1.x1p 1g
la1n xdut.xint1.y1n xdut.xint1.x1n 1g
la2p xdut.x1p xdut.xint1.x2p 1g
la2n xdut.x1n xdut.xint1.x2n 1g
lint2p xdut.x2p xdut.xint2.xp 1g
lint2n xdut.x2n xdut.xint2.xn 1g
la3 xdut.xint1.control xdut.xint1.cmsum 1g
rkeep_shared xdut.xint2.xcm.shared xdut.vinv 1t
rkeep_sensetopp xdut.xint1.sensetopp xdut.vinv 1t
rkeep_sensetopn xdut.xint1.sensetopn xdut.vinv 1t
rkeep_sensebotp xdut.xint1.sensebotp xdut.vinv 1t
rkeep_sensebotn xdut.xint1.sensebotn xdut.vinv 1t
rkeep_leftbp xdut.xint2.leftbp xdut.vinv 1t
rkeep_leftbn xdut.xint2.leftbn xdut.vinv 1t

* LOOP PROBES
* Current injected at each amplifier's inputs and outputs, one pair at a time.
iin_a1_p 0 xdut.xint1.x1p dc 0 ac 0
iin_a1_n 0 xdut.xint1.x1n dc 0 ac 0
iout_a1_p 0 xdut.xint1.y1p dc 0 ac 0
iout_a1_n 0 xdut.xint1.y1n dc 0 ac 0
iin_a2_p 0 xdut.xint1.x2p dc 0 ac 0
iin_a2_n 0 xdut.xint1.x2n dc 0 ac 0
iout_a2_p 0 xdut.x1p dc 0 ac 0
iout_a2_n 0 xdut.x1n dc 0 ac 0
iin_int2_p 0 xdut.xint2.xp dc 0 ac 0
iin_int2_n 0 xdut.xint2.xn dc 0 ac 0
iout_int2_p 0 xdut.x2p dc 0 ac 0
iout_int2_n 0 xdut.x2n dc 0 ac 0
iin_a3_p 0 xdut.xint1.cmsum dc 0 ac 0
iout_a3_p 0 xdut.xint1.control dc 0 ac 0

.save v(xdut.vinv) v(xdut.vdda) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vsup)
.save v(xdut.xint1.x1p) v(xdut.xint1.x1n) v(xdut.xint1.y1p) v(xdut.xint1.y1n)
.save v(xdut.xint1.x2p) v(xdut.xint1.x2n) v(xdut.xint2.xp) v(xdut.xint2.xn)
.save v(xdut.xint1.cmsum) v(xdut.xint1.control)

.include $ROOT/benches/trim_search.inc

.control
* EN held high for the operating point, so VDDA comes from the header at the code the search kept
alter @ven[pulse] = [ $&vddh_c $&vddh_c 0 20n 20n 1 2 ]
let high = 2*vdd_c
set worst = 360
set worst_loop = none

foreach phase 1 2
  if $phase eq 1
    alter vphase1 dc = $&high
    alter vphase2 dc = 0
    alter vstrobe dc = $&vdd_c
  else
    alter vphase1 dc = 0
    alter vphase2 dc = $&high
    alter vstrobe dc = 0
  end

  op
  let vdda_v = v(xdut.vdda)
  let vinv_v = v(xdut.vinv)
  let x1_cm_mv = 1000*((v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vinv))
  let x2_cm_mv = 1000*((v(xdut.x2p) + v(xdut.x2n))/2 - v(xdut.vinv))
  echo "vdda_phase$phase = $&vdda_v"
  echo "vinv_phase$phase = $&vinv_v"
  echo "x1_cm_phase{$phase}_mv = $&x1_cm_mv"
  echo "x2_cm_phase{$phase}_mv = $&x2_cm_mv"
  destroy all

  foreach index 1 2 3 4
    if $index eq 1
      set amp = a1
      set inp = xdut.xint1.x1p
      set inn = xdut.xint1.x1n
      set outp = xdut.xint1.y1p
      set outn = xdut.xint1.y1n
    end
    if $index eq 2
      set amp = a2
      set inp = xdut.xint1.x2p
      set inn = xdut.xint1.x2n
      set outp = xdut.x1p
      set outn = xdut.x1n
    end
    if $index eq 3
      set amp = int2
      set inp = xdut.xint2.xp
      set inn = xdut.xint2.xn
      set outp = xdut.x2p
      set outn = xdut.x2n
    end
    set modes = ( 1 2 )
    if $index eq 4
      set amp = a3
      set inp = xdut.xint1.cmsum
      set outp = xdut.xint1.control
      set modes = ( 3 )
    end

    foreach mode $modes
      * The n side is driven in antiphase for the differential loop. A3 is single-ended
      * (mode 3): it integrates OUT's common mode on CINT and drives both X2 through CCM.
      if $mode eq 1
        set nphase = 180
        set suffix = ""
      end
      if $mode eq 2
        set nphase = 0
        set suffix = "_cm"
      end
      if $mode eq 3
        set suffix = "_cm"
      end

      * injection at the input
      alter iin_{$amp}_p acmag = 1
      if $mode ne 3
        alter iin_{$amp}_n acmag = 1
        alter iin_{$amp}_n acphase = $nphase
      end
      ac dec 20 100 10g
      set at_input = $curplot
      alter iin_{$amp}_p acmag = 0
      if $mode ne 3
        alter iin_{$amp}_n acmag = 0
      end

      * injection at the output
      alter iout_{$amp}_p acmag = 1
      if $mode ne 3
        alter iout_{$amp}_n acmag = 1
        alter iout_{$amp}_n acphase = $nphase
      end
      ac dec 20 100 10g
      alter iout_{$amp}_p acmag = 0
      if $mode ne 3
        alter iout_{$amp}_n acmag = 0
      end

      * RETURN RATIO
      * The network seen from the input and output nodes is reduced to its impedance matrix Z.
      * The return ratio of the amplifier is that of the matrix's non-reciprocal part, which is
      * what an ideal unilateral break at the amplifier's gates would give:
      * T = Zio (Zio - Zoi) / (Zii Zoo - Zio^2).
      if $mode eq 1
        let zii = {$at_input}.v($inp) - {$at_input}.v($inn)
        let zoi = {$at_input}.v($outp) - {$at_input}.v($outn)
        let zio = v($inp) - v($inn)
        let zoo = v($outp) - v($outn)
      end
      if $mode eq 3
        let zii = {$at_input}.v($inp)
        let zoi = {$at_input}.v($outp)
        let zio = v($inp)
        let zoo = v($outp)
      end
      if $mode eq 2
        let zii = ({$at_input}.v($inp) + {$at_input}.v($inn))/2
        let zoi = ({$at_input}.v($outp) + {$at_input}.v($outn))/2
        let zio = (v($inp) + v($inn))/2
        let zoo = (v($outp) + v($outn))/2
      end
      let loop_gain = zio*(zio - zoi)/(zii*zoo - zio*zio)
      let loop_mag = mag(loop_gain)
      let loop_phase = 180/pi*cph(loop_gain)
      let peak_gain_db = db(vecmax(loop_mag))
      meas ac ugf_first when loop_mag=1 fall=1
      meas ac ugf_last when loop_mag=1 fall=last
      meas ac phase_first find loop_phase at=ugf_first
      meas ac phase_last find loop_phase at=ugf_last
      let pm = 180 + min(phase_first, phase_last)
      let ugf = ugf_last
      echo "pm_{$amp}{$suffix}_phase{$phase}_deg = $&pm"
      echo "ugf_{$amp}{$suffix}_phase{$phase}_hz = $&ugf"
      echo "loop_gain_{$amp}{$suffix}_phase{$phase}_db = $&peak_gain_db"
      if pm < $worst
        set worst = "$&pm"
        set worst_loop = {$amp}{$suffix}_phase{$phase}
      end
      destroy all
    end
  end
end

echo "worst_loop: $worst_loop"
echo "phase_margin_deg = $worst"
.endc
.end
