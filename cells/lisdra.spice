* Lisdra second-order delta-sigma modulator macro
.subckt lisdra VDD VDDH VSS VINP VINN VREFP VREFN CLK EN TRIM0 TRIM1 TRIM2 TRIM3 DOUT IMON

* POWER
xheader VDD VDDH VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VDDA VDDR VDDD WELL WELLR header
xreplica VDDR IMON VSS WELLR replica
xbias VDDA VSS VINV WELL bias

* CLOCKS
xclock CLK P1 P2 P1E P2E STROBE VDDD VSS clock_gen
xbooster P1 P2 P1E P2E P1B P2B P1EB P2EB P1BN P2BN VBOOST VDDD VDDH EN VSS booster

* LOOP
* INT2 inverts both paths, so its positive input takes X1P.
xint1 VINP VINN VFBP VFBN X1P X1N VINV VDDA VSS P1B P2B P1EB P2EB P1BN P2BN VREFP WELL int1
xint2 X1P X1N VFBP VFBN X2P X2N VINV VDDA VSS P1B P2B P1EB P2EB WELL int2
xcomparator X2P X2N STROBE Q QN VDDD VSS comparator
xdac Q QN VFBP VFBN VREFP VREFN VDDD VSS dac
xshifter Q QN EN DOUT VDDD VDDH VSS level_shifter

* WIRE LOAD ESTIMATES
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
cw_strobe STROBE VSS 5f
cw_q Q VSS 5f
cw_qn QN VSS 5f
.ends lisdra
