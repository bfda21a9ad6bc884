* INTEGRATOR SLICE
* The top without the comparator, with Q and QN from the bench. The meters split the VDDA current
* by block. INT2 has no loop around it here and rails, and the comparator on railed inputs stopped
* the slow-corner transient (timestep too small), so its input is left to the wire estimate.
* The railing INT2 therefore runs from the replica slice of a second header with the same
* pins, which passes about its current, and a diode-connected inverter of INT2's 20 units draws
* its quiescent current from the main header instead. Fed from the main header, INT2's current
* grew with its railing output, differently in the two runs, and the difference in VDDA read as
* a leak (A_eff 57.7 dB against 65.3 dB at typical). An idle copy of INT2 in place of the
* inverter stopped the slow run on "timestep too small".
* The railing INT2 also takes VINV through an ideal buffer. Its plate charge on INT1's VINV
* pulled VINV 11 mV down early in every phase 2, and at slow that read as a growing state
* (43.6 dB, against 52.5 dB with the buffer in a development copy of this deck).
.subckt int1_slice VDD VDDH VSS VINP VINN VREFP VREFN CLK EN TRIM0 TRIM1 TRIM2 TRIM3 Q QN DOUT IMON
xheader VDD VDDH VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VDDA VDDR VDDD WELL WELLR header
xreplica VDDR IMON VSS WELLR replica
vmeter_bias VDDA VDDA_BIAS dc 0
xbias VDDA_BIAS VSS VINV WELL bias
xclock CLK P1 P2 P1E P2E STROBE VDDD VSS clock_gen
xbooster P1 P2 P1E P2E P1B P2B P1EB P2EB P1BN P2BN VBOOST VDDD VDDH EN VSS booster
vmeter_int1 VDDA VDDA_INT1 dc 0
xint1 VINP VINN VFBP VFBN X1P X1N VINV VDDA_INT1 VSS P1B P2B P1EB P2EB P1BN P2BN VREFP WELL int1
xheader_int2 VDD VDDH VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VDDA_SPARE VDDA_INT2 VDDD_SPARE WELL_SPARE WELLR_SPARE header
ebuffer_vinv VINV_INT2 VSS VINV VSS 1
xint2 X1P X1N VFBP VFBN X2P X2N VINV_INT2 VDDA_INT2 VSS P1B P2B P1EB P2EB WELL int2
vmeter_int2 VDDA VDDA_IDLE dc 0
xidlen IDLE IDLE VSS VSS sg13_lv_nmos w=10u l=2u ng=20 ad=3.4p as=3.4p pd=23.6u ps=23.6u
xidlep IDLE IDLE VDDA_IDLE WELL sg13_lv_pmos w=200u l=0.3u ng=20 ad=68p as=68p pd=213.6u ps=213.6u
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
cw_p1bn P1BN VSS 10f
cw_p2bn P2BN VSS 10f
.ends int1_slice
