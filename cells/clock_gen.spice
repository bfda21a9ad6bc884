* Non-overlapping phase generator on VDDD
.subckt clock_gen CLK P1 P2 P1E P2E STROBE VDDD VSS

* CLOCK INPUT
* CLK swings to VDDH, above VDDD, which only drives the PMOS further off. The input
* touches gates alone, so a held CLK draws nothing with VDDD off.
xpin CLKN CLK VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnin CLKN CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpclk CLKD CLKN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnclk CLKD CLKN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* PHASE 1
xpreq1a R1N CLKD VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpreq1b R1N D2N VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnreq1a R1N CLKD REQ1STACK VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnreq1b REQ1STACK D2N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* early fall delay
xpe1a E1A R1N VDDD VDDD sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L sets the early fall, near 100 ns at ss, 0.45 V, 0 C
xne1a E1A R1N VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpe1b E1N E1A VDDD VDDD sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xne1b E1N E1A VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpph1a Q1 R1N VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpph1b Q1 E1N VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnph1a Q1 R1N PH1STACK VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnph1b PH1STACK E1N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpo1a Q1B Q1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xno1a Q1B Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpo1b P1 Q1B VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xno1b P1 Q1B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpx1a R1B R1N VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnx1a R1B R1N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* P1E rises with P1 because both follow Q1, and falls with the request.
xpx1b R1C Q1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpx1c R1C R1B VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnx1b R1C Q1 EARLY1STACK VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnx1c EARLY1STACK R1B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpx1d P1E R1C VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xnx1d P1E R1C VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* non-overlap delay
xpg1a G1A Q1 VDDD VDDD sg13_lv_pmos w=0.3u l=1.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long L sets the gap, over 100 ns at ss, 0.45 V, 0 C
xng1a G1A Q1 VSS VSS sg13_lv_nmos w=0.15u l=1.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpg1b G1B G1A VDDD VDDD sg13_lv_pmos w=0.3u l=1.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xng1b G1B G1A VSS VSS sg13_lv_nmos w=0.15u l=1.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpg1c D1N G1B VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xng1c D1N G1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* PHASE 2
xpreq2a R2N CLKN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpreq2b R2N D1N VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnreq2a R2N CLKN REQ2STACK VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnreq2b REQ2STACK D1N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* early fall delay
xpe2a E2A R2N VDDD VDDD sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xne2a E2A R2N VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpe2b E2N E2A VDDD VDDD sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xne2b E2N E2A VSS VSS sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpph2a Q2 R2N VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpph2b Q2 E2N VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnph2a Q2 R2N PH2STACK VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnph2b PH2STACK E2N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpo2a Q2B Q2 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xno2a Q2B Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpo2b P2 Q2B VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xno2b P2 Q2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpx2a R2B R2N VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnx2a R2B R2N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpx2b R2C Q2 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpx2c R2C R2B VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnx2b R2C Q2 EARLY2STACK VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnx2c EARLY2STACK R2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpx2d P2E R2C VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xnx2d P2E R2C VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* non-overlap delay
xpg2a G2A Q2 VDDD VDDD sg13_lv_pmos w=0.3u l=1.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xng2a G2A Q2 VSS VSS sg13_lv_nmos w=0.15u l=1.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpg2b G2B G2A VDDD VDDD sg13_lv_pmos w=0.3u l=1.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xng2b G2B G2A VSS VSS sg13_lv_nmos w=0.15u l=1.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpg2c D2N G2B VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xng2c D2N G2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* STROBE
xpsa SB Q1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnsa SB Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpsb STROBE SB VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xnsb STROBE SB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends clock_gen
