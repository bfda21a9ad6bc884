* Two-stage CDS integrator with hold capacitor
.subckt int1 VINP VINN VFBP VFBN OUTP OUTN VINV VDDA VSS P1B P2B P1EB P2EB P1BN P2BN VREFP WELL

* P SIDE CAPACITORS
* Top plates face the virtual grounds X1 and X2.
xcsp X1P SAMPLEP cap_cmim w=7.25u l=7.25u $ one 79 fF unit, a1 = Cs/CF = 1/32
xctp TRANSTOPP TRANSBOTP cap_cmim w=29u l=29u $ 1.26 pF, 16 units of the array
xchp HOLDTOPP Y1P cap_cmim w=29u l=29u $ 1.26 pF, 16 units
xcfp X2P OUTP cap_cmim w=29u l=58u $ 2.52 pF, 32 units

* P SIDE SWITCHES
xinp SAMPLEP P2B VINP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=0.68p pd=5.36u ps=0.68u $ at ss and 0 C a 1 um switch left VREFP 35 mV short after 3.3 us
xfbp SAMPLEP P1B VFBP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=0.68p pd=5.36u ps=0.68u
xinpp SAMPLEP P2BN VINP VREFP sg13_lv_pmos w=2u l=0.3u ng=2 ad=0.68p as=0.34p pd=3.36u ps=0.68u $ the NMOS alone left Cs 30 mV under VREFP at ss and 0 C with VBOOST at 0.72 V
xfbpp SAMPLEP P1BN VFBP VREFP sg13_lv_pmos w=2u l=0.3u ng=2 ad=0.68p as=0.34p pd=3.36u ps=0.68u $ L = 0.3 um carries twice the current of 0.13 um at ss
xtx1p TRANSTOPP P2EB X1P VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, its junction loads X1
xty1p TRANSBOTP P2B Y1P VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtx2p TRANSTOPP P1EB X2P VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtvp TRANSBOTP P1B VINV VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhvp HOLDTOPP P2EB VINV VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhx1p HOLDTOPP P1EB X1P VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* N SIDE CAPACITORS
xcsn X1N SAMPLEN cap_cmim w=7.25u l=7.25u
xctn TRANSTOPN TRANSBOTN cap_cmim w=29u l=29u
xchn HOLDTOPN Y1N cap_cmim w=29u l=29u
xcfn X2N OUTN cap_cmim w=29u l=58u

* N SIDE SWITCHES
xinn SAMPLEN P2B VINN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=0.68p pd=5.36u ps=0.68u
xfbn SAMPLEN P1B VFBN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=0.68p pd=5.36u ps=0.68u
xinnp SAMPLEN P2BN VINN VREFP sg13_lv_pmos w=2u l=0.3u ng=2 ad=0.68p as=0.34p pd=3.36u ps=0.68u
xfbnp SAMPLEN P1BN VFBN VREFP sg13_lv_pmos w=2u l=0.3u ng=2 ad=0.68p as=0.34p pd=3.36u ps=0.68u
xtx1n TRANSTOPN P2EB X1N VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xty1n TRANSBOTN P2B Y1N VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtx2n TRANSTOPN P1EB X2N VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtvn TRANSBOTN P1B VINV VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhvn HOLDTOPN P2EB VINV VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhx1n HOLDTOPN P1EB X1N VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* FIRST AMPLIFIER
xa1 X1P X1N Y1P Y1N VDDA VSS WELL inv_amp units=2 $ about 1 uS a side, settling is not critical here

* NEUTRALIZATION
* Cross-coupled PMOS with drain and source on the opposite output. Their two overlaps cancel the
* gate-drain overlap of A1 (PMOS and NMOS), which is never reset and would leak the state.
xqp Y1N X1P Y1N VDDA sg13_lv_pmos w=10.6u l=0.13u ng=2 ad=1.8p as=1.8p pd=11.3u ps=11.3u $ width trimmed on the operating-point residual
xqn Y1P X1N Y1P VDDA sg13_lv_pmos w=10.6u l=0.13u ng=2 ad=1.8p as=1.8p pd=11.3u ps=11.3u

* SECOND AMPLIFIER
xa2 X2P X2N OUTP OUTN VDDA VSS WELL inv_amp units=60 $ settling with CT, CF, C_S2A and its own gates

* GATE LEAKAGE COMPENSATION
* Edge tunnelling from A2's gates to its drains acts as a resistor across CF and leaks about 7e-4
* of the state a cycle at tt. Cross-coupled PMOS with drain and source on the opposite output
* cancel it (and A2's gate-drain overlap). They are 5.3% wider than half of A2's PMOS so that they
* also return the gate-source tunnelling seen through A2's gain, which is otherwise the largest
* leak left. With OUT at VINV the pair leaves under 1e-5 of the state a cycle at tt and under
* 1e-6 at ss and 0 C. The excess needed goes as 1/A2, so at ff and 70 C, where A2 is lower, it
* would be about 12% and 5.3% leaves about 3e-4 a cycle.
xqxp OUTN X2P OUTN VDDA sg13_lv_pmos w=316u l=0.13u ng=32 ad=53.7p as=53.7p pd=337.4u ps=337.4u
xqxn OUTP X2N OUTP VDDA sg13_lv_pmos w=316u l=0.13u ng=32 ad=53.7p as=53.7p pd=337.4u ps=337.4u

* COMMON-MODE LOOP
* The CDS loop conserves the common-mode charge on CF, so OUT's common mode keeps whatever the
* supply ramp left there. A3 integrates OUT's common mode against VINV once a cycle and drives
* both X2 nodes through CCM, which moves OUT's common mode by CCM/CF of each step without taking
* charge on or off X2. Returning charge into X1, X2 or CT's plates would instead carry the
* amplifiers' input error into the state, or be undone by the CDS a cycle later.
* CCM alone cannot hold two things. Gate tunnelling of A2's PMOS puts 0.06 nA (tt) to 0.4 nA
* (ff, 70 C) into each X2 all the time, and at the fast corner the well ramp leaves X2 about
* 250 fC high, which CONTROL would have to go below ground to take out. A small sink on each X1,
* driven from CONTROL through an inverting stage, carries both, and CONTROL settles where the sink
* matches the tunnelling.
xsensep SENSETOPP SENSEBOTP cap_cmim w=7.25u l=7.25u $ one unit, loop gain (2 CSENSE/CINT)(CCM/CF) = 1
xsensen SENSETOPN SENSEBOTN cap_cmim w=7.25u l=7.25u
xcint CMSUM CONTROL cap_cmim w=7.25u l=7.25u $ one unit
xccmp X2P CONTROL cap_cmim w=29u l=29u $ 16 units, half of CF so CONTROL moves 2x the error
xccmn X2N CONTROL cap_cmim w=29u l=29u

* sense OUT in phase 2, bottom-plate sampled
xsop SENSEBOTP P2B OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xson SENSEBOTN P2B OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstvp SENSETOPP P2EB VINV VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstvn SENSETOPN P2EB VINV VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* dump into A3's input in phase 1
xsbvp SENSEBOTP P1B VINV VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsbvn SENSEBOTN P1B VINV VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstsp SENSETOPP P1EB CMSUM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstsn SENSETOPN P1EB CMSUM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* A3
xa3n CONTROL CMSUM VSS VSS sg13_lv_nmos w=2u l=2u ng=4 ad=0.68p as=0.68p pd=4.72u ps=4.72u $ four units of A1's inverter, so it trips at VINV
xa3p CONTROL CMSUM VDDA WELL sg13_lv_pmos w=40u l=0.3u ng=4 ad=13.6p as=13.6p pd=42.72u ps=42.72u $ settles the 2.6 pF of CCM within a cycle

* tunnelling sink
* The sinks take the tunnelling charge off X1, from where CT carries it out of X2 a cycle later.
* On X1 their drain conductance sees only A1's input error, about 1/35 of X2's.
xa4n SINKGATE CONTROL VSS VSS sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ with xa4p, CONTROL settles near 0.2 V at every corner
xa4p SINKGATE SINKGATE VDDA WELL sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 17 nA of sink at ff with CONTROL at ground, for the wake-up
xsinkp X1P SINKGATE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u $ 0.13 nA at zero gate drive at ff, under the tunnelling there
xsinkn X1N SINKGATE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
.ends int1
