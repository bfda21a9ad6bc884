* Trimmed supply header, replica slice and digital supply switch
.subckt header VDD VDDH VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VDDA VDDR VDDD WELL WELLR

* GATE DRIVERS ON VDDH
* Each gate sits at VDDH when off, so the header fingers are in super cut-off. The NMOS stacks
* stay biased across VDDH in power-down. They are minimum length on purpose, because at ff and
* 70 C a 0.15/0.13 um NMOS leaks 0.3 nA at 1.32 V and a 0.15/1 um one 3.7 nA (halo implant).
xpon GATEON EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnon1 GATEON EN STACKON VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnon2 STACKON EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

xpen0 GATE0 EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xptr0 GATE0 TRIM0 VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xntr0 GATE0 TRIM0 STACK0 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnen0 STACK0 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

xpen1 GATE1 EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xptr1 GATE1 TRIM1 VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xntr1 GATE1 TRIM1 STACK1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnen1 STACK1 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

xpen2 GATE2 EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xptr2 GATE2 TRIM2 VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xntr2 GATE2 TRIM2 STACK2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnen2 STACK2 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

xpen3 GATE3 EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xptr3 GATE3 TRIM3 VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xntr3 GATE3 TRIM3 STACK3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnen3 STACK3 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* HEADER FINGERS
* Every finger is built from 0.3/12 um units, so the slice matches by count. The always-on
* finger alone passes the target at ff (0.5 V, 27 C), and ss reaches it near code 11.
xhon VDDA GATEON VDD VDD sg13_lv_pmos w=2.4u l=12u ng=8 ad=0.8p as=0.8p pd=10.2u ps=10.2u $ always on, 8 units
xh0 VDDA GATE0 VDD VDD sg13_lv_pmos w=2.4u l=12u ng=8 ad=0.8p as=0.8p pd=10.2u ps=10.2u
xh1 VDDA GATE1 VDD VDD sg13_lv_pmos w=4.8u l=12u ng=16 ad=1.6p as=1.6p pd=20.5u ps=20.5u
xh2 VDDA GATE2 VDD VDD sg13_lv_pmos w=9.6u l=12u ng=32 ad=3.2p as=3.2p pd=41u ps=41u
xh3 VDDA GATE3 VDD VDD sg13_lv_pmos w=19.2u l=12u ng=64 ad=6.4p as=6.4p pd=82u ps=82u

* REPLICA SLICE
* One unit for every eight in the header, same gates.
xson VDDR GATEON VDD VDD sg13_lv_pmos w=0.3u l=12u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xs0 VDDR GATE0 VDD VDD sg13_lv_pmos w=0.3u l=12u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xs1 VDDR GATE1 VDD VDD sg13_lv_pmos w=0.6u l=12u ng=2 ad=0.2p as=0.2p pd=2.56u ps=2.56u
xs2 VDDR GATE2 VDD VDD sg13_lv_pmos w=1.2u l=12u ng=4 ad=0.4p as=0.4p pd=5.1u ps=5.1u
xs3 VDDR GATE3 VDD VDD sg13_lv_pmos w=2.4u l=12u ng=8 ad=0.8p as=0.8p pd=10.2u ps=10.2u

* DIGITAL SUPPLY SWITCH
xsd VDDD GATEON VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4 ad=13.6p as=13.6p pd=82.7u ps=82.7u $ about 2 kOhm at ss for the booster's pump current

* FAST-PROCESS DECODE ON VDDH
* Only a fast process keeps a code below 3. NORMAL goes low for codes 0 to 2 with EN high, and
* then takes the inverter wells to VDDH and turns on the sag fingers. The decode reads the
* finger gates, which are the inverted trim bits while EN is high.
xpnen NORMAL EN VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xpng3 NORMAL GATE3 VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xpng2 NORMAL GATE2 VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xpng1 NORMAL GATE1 LOWPAIR VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xpng0 LOWPAIR GATE0 VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnng3 NORMAL GATE3 DECODE3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnng2 DECODE3 GATE2 DECODE2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnng1 DECODE2 GATE1 DECODE1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnng0 DECODE2 GATE0 DECODE1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnnen DECODE1 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* INVERTER WELLS
* At ff the held code leaves VDDA near 0.15 V at 70 C. A reverse-biased PMOS well raises |Vtp|,
* so the trimmed current flows at a higher VDDA with the PMOS deep in saturation. The wells carry
* only junction leakage, so the switches are small. The VDDH side is a stack of two, because
* it sits across 1.32 V in power-down.
xwh1 WELLSTACK NORMAL VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xwh2 WELL NORMAL WELLSTACK VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xwa WELL NORMAL VDDA VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xwrh1 WELLRSTACK NORMAL VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xwrh2 WELLR NORMAL WELLRSTACK VDDH sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xwra WELLR NORMAL VDDR VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* SAG FINGERS
* Diode-connected PMOS from VDD to VDDA, on in the fast-process codes only. Their current grows
* as VDDA sags and with temperature and VDD, which the held code cannot follow. Their bulk is the
* switched source, so in power-down the large drain junction leaks only through the off switch.
* The slice has one finger for every eight.
xgs SAG NORMAL VDD VDD sg13_lv_pmos w=20u l=0.13u ng=8 ad=6.8p as=6.8p pd=45.44u ps=45.44u
xg VDDA VDDA SAG SAG sg13_lv_pmos w=100u l=0.13u ng=40 ad=34p as=34p pd=227.2u ps=227.2u $ 2.5 um fingers
xgsr SAGR NORMAL VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xgr VDDR VDDR SAGR SAGR sg13_lv_pmos w=12.5u l=0.13u ng=5 ad=4.25p as=4.25p pd=28.4u ps=28.4u

.ends header
