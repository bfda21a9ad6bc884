* Clock doubler for VBOOST and boosted phase drivers
.subckt booster P1 P2 P1E P2E P1B P2B P1EB P2EB P1BN P2BN VBOOST VDDD VDDH EN VSS

* PUMP DRIVERS
* The main bottom plates follow P1 and P2, so both tops sit at VDDD during the non-overlap gap
* while both output switches are held off, and no charge flows back from VBOOST.
xpma1 MAINA1 P1N VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnma1 MAINA1 P1N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpma2 MAINA2 MAINA1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnma2 MAINA2 MAINA1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpma3 BOTTOMA MAINA2 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ bottom plate edge of tens of ns at ss
xnma3 BOTTOMA MAINA2 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpmb1 MAINB1 P2N VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnmb1 MAINB1 P2N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpmb2 MAINB2 MAINB1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnmb2 MAINB2 MAINB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpmb3 BOTTOMB MAINB2 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnmb3 BOTTOMB MAINB2 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpga1 GATEDRIVEA1 P2N VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnga1 GATEDRIVEA1 P2N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpga2 GATEDRIVEA GATEDRIVEA1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnga2 GATEDRIVEA GATEDRIVEA1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpgb1 GATEDRIVEB1 P1N VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xngb1 GATEDRIVEB1 P1N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpgb2 GATEDRIVEB GATEDRIVEB1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xngb2 GATEDRIVEB GATEDRIVEB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* GATE PUMP
* GATEA and GATEB drive the top chargers between VDDD and 2 VDDD. GATEB is low only during
* phase 1 and GATEA only during phase 2, and each is recharged through an NMOS gated by the
* main top that is high in that phase. The NMOS here are 0.5 um long because at ss and 0 C a
* 0.13 um NMOS with a 0.45 V gate carries about a seventeenth of the current.
xcga GATEA GATEDRIVEA cap_cmim w=8.2u l=8.2u $ 0.1 pF, ten times the charger gate
xcgb GATEB GATEDRIVEB cap_cmim w=8.2u l=8.2u
xnga GATEA TOPB VDDD VSS sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xngb GATEB TOPA VDDD VSS sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnpa GATEA VDDD VDDD VSS sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ start-up precharge
xnpb GATEB VDDD VDDD VSS sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* MAIN DOUBLER
xca TOPA BOTTOMA cap_cmim w=36.5u l=36.5u $ 2 pF, about 30 times the charge of two boosted edges
xcb TOPB BOTTOMB cap_cmim w=36.5u l=36.5u
xnta TOPA GATEB VDDD VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ recharges 2 pF within the phase at ss and 0 C
xntb TOPB GATEA VDDD VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnsa TOPA VDDD VDDD VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ start-up precharge
xnsb TOPB VDDD VDDD VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The output switches take their gates from the phase drivers, which swing 0 to VBOOST. A gate
* at VDDD leaves them in weak inversion at ss and 0 C, and VBOOST then stalls near VDDD.
* The small pair copies the tops onto PUMPED, which only gates the start-up switch.
xpta VBOOST P1D TOPA VBOOST sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xptb VBOOST P2D TOPB VBOOST sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpka PUMPED P1D TOPA VBOOST sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ PUMPED tracks VBOOST with 0.1 pF
xpkb PUMPED P2D TOPB VBOOST sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* RESERVOIR
* VDDD has no MIM decoupling on purpose. The pump now draws about 0.1 pC an edge, which the
* supply switch carries, and with a MIM on VDDD the whole-macro transient stopped on a timestep
* error at EN's edge (4 pF) or at a clock edge (2 pF) with the default trtol.
xcboost VBOOST VSS cap_cmim w=44.7u l=44.7u $ 3 pF, with 2 pF pumps VBOOST settles in about 3 cycles
xcpumped PUMPED VSS cap_cmim w=8.2u l=8.2u

* START-UP SWITCH
* The phase drivers run from VBOOST, and from rest they cannot move until VBOOST is near VDDD.
* This PMOS charges VBOOST to the full VDDD after EN while PUMPED is low, and it turns off once
* the pump lifts PUMPED to VBOOST. An NMOS diode would stop a threshold below VDDD at ss and 0 C.
xpstart VBOOST PUMPED VDDD VBOOST sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 3 pF to VDDD well before the first clock edge

* P1B SHIFTER
xpip1 P1N P1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnip1 P1N P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnlp1 P1L P1 VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long for current at ss and 0 C
xnhp1 P1H P1N VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplp1 P1L P1H VBOOST VBOOST sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak so the NMOS wins, yet flips with VBOOST at VDDD
xphp1 P1H P1L VBOOST VBOOST sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpbp1 P1D P1H VBOOST VBOOST sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnbp1 P1D P1H VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpdp1 P1B P1D VBOOST VBOOST sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 7 um of switch gates and wiring, 25 fF
xndp1 P1B P1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* P2B SHIFTER
xpip2 P2N P2 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnip2 P2N P2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnlp2 P2L P2 VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnhp2 P2H P2N VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplp2 P2L P2H VBOOST VBOOST sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xphp2 P2H P2L VBOOST VBOOST sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpbp2 P2D P2H VBOOST VBOOST sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnbp2 P2D P2H VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpdp2 P2B P2D VBOOST VBOOST sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xndp2 P2B P2D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* P1EB SHIFTER
xpip1e P1EN P1E VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnip1e P1EN P1E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnlp1e P1EL P1E VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnhp1e P1EH P1EN VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplp1e P1EL P1EH VBOOST VBOOST sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xphp1e P1EH P1EL VBOOST VBOOST sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpbp1e P1ED P1EH VBOOST VBOOST sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnbp1e P1ED P1EH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpdp1e P1EB P1ED VBOOST VBOOST sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xndp1e P1EB P1ED VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* P2EB SHIFTER
xpip2e P2EN P2E VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnip2e P2EN P2E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnlp2e P2EL P2E VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnhp2e P2EH P2EN VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xplp2e P2EL P2EH VBOOST VBOOST sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xphp2e P2EH P2EL VBOOST VBOOST sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpbp2e P2ED P2EH VBOOST VBOOST sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnbp2e P2ED P2EH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpdp2e P2EB P2ED VBOOST VBOOST sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xndp2e P2EB P2ED VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* COMPLEMENTS OF P1B AND P2B
* P1BN and P2BN gate INT1's PMOS input and reference switches, so they swing on VDDH and are held
* high while EN is low. A complement on VBOOST falls to ground in power-down and turned those
* PMOS on, which passed 6 uA from VREFP into VINP at the fast corner. Each is a cross-coupled
* shifter pulled down by the boosted phase and its complement, and a buffer, so its edges follow
* P1B and P2B by a few ns and the PMOS opens after the early top-plate switch.
xpullc1 SHIFTC1 P1B FOOT1 VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ wins clearly on an unboosted 0.49 V phase (clock stopped at slow), where 1 um held the latch near balance for a microsecond
xpulld1 SHIFTD1 P1D FOOT1 VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xfoot1 FOOT1 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ the stack takes the two shifters from 6.7 to 2.2 nA on VDDH in power-down at fast
xloadc1 SHIFTC1 SHIFTD1 VDDH VDDH sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak so a 0.7 V gate wins at VDDH 1.32 V
xloadd1 SHIFTD1 SHIFTC1 VDDH VDDH sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xholdc1 SHIFTC1 EN VDDH VDDH sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xholdd1 SHIFTD1 EN VDDH VDDH sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbufp1 BUFC1 SHIFTC1 VDDH VDDH sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long channel, off and leaking in power-down
xbufn1 BUFC1 SHIFTC1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoutp1 P1BN BUFC1 VDDH VDDH sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 4 um of PMOS gate and its wiring
xoutn1 P1BN BUFC1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpullc2 SHIFTC2 P2B FOOT2 VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xpulld2 SHIFTD2 P2D FOOT2 VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xfoot2 FOOT2 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xloadc2 SHIFTC2 SHIFTD2 VDDH VDDH sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xloadd2 SHIFTD2 SHIFTC2 VDDH VDDH sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xholdc2 SHIFTC2 EN VDDH VDDH sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xholdd2 SHIFTD2 EN VDDH VDDH sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xbufp2 BUFC2 SHIFTC2 VDDH VDDH sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbufn2 BUFC2 SHIFTC2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoutp2 P2BN BUFC2 VDDH VDDH sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoutn2 P2BN BUFC2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Wire estimates on the shifters' latch nodes. They differ by 5%, as in the comparator's latch,
* because a regenerating latch of bare device capacitance stopped the slow dc deck at 787 us
* with every node NaN.
cw_shiftc1 SHIFTC1 VSS 5f
cw_shiftd1 SHIFTD1 VSS 5.25f
cw_shiftc2 SHIFTC2 VSS 5f
cw_shiftd2 SHIFTD2 VSS 5.25f

.ends booster
