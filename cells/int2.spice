* Parasitic-insensitive integrator, inverting for both inputs
.subckt int2 INP INN VFBP VFBN OUTP OUTN VINV VDDA VSS P1B P2B P1EB P2EB WELL

* P SIDE CAPACITORS
xcap RIGHTAP LEFTAP cap_cmim w=23.05u l=23.05u $ 0.8 pF, c1 = 1/2
xcbp RIGHTBP LEFTBP cap_cmim w=7u l=4.7u $ 50 fF, a2 = 1/32
xcfp XP OUTP cap_cmim w=32.6u l=32.6u $ 1.6 pF

* P SIDE SWITCHES
* Inputs are crossed so that both paths invert.
xsap LEFTAP P1B INN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrap LEFTAP P2B VINV VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtap RIGHTAP P2EB XP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsbp LEFTBP P1B VFBN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrbp RIGHTBP P1EB VINV VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtbp RIGHTBP P2EB XP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* N SIDE CAPACITORS
xcan RIGHTAN LEFTAN cap_cmim w=23.05u l=23.05u
xcbn RIGHTBN LEFTBN cap_cmim w=7u l=4.7u
xcfn XN OUTN cap_cmim w=32.6u l=32.6u

* N SIDE SWITCHES
xsan LEFTAN P1B INP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xran LEFTAN P2B VINV VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtan RIGHTAN P2EB XN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsbn LEFTBN P1B VFBP VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrbn RIGHTBN P1EB VINV VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtbn RIGHTBN P2EB XN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* FEEDBACK PLATES SHORTED
* The references sit at VDD/2 and the integrator at VINV. Joining the two C_S2B input plates,
* instead of taking them to VINV, moves only the differential charge.
xshort LEFTBP P2B LEFTBN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* AMPLIFIER
xamp XP XN OUTP OUTN VDDA VSS WELL inv_amp units=10 pl=0.5u $ settles in about 4 tau at ss, 0.45 V, 0 C; 0.5 um PMOS holds 26 dB at +-35 mV a side at fast (25.9 dB with 0.3 um)

* COMMON-MODE FEEDBACK
* Sensed while the output settles and returned through C_S2A's right plates while they sample, so
* nothing touches the output when the comparator strobes.
xcm OUTP OUTN RIGHTAP RIGHTAN VINV P2B P1EB VSS cmfb side=23.05u
.ends int2
