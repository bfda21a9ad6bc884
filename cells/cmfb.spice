* Switched-capacitor common-mode feedback referenced to VINV
.subckt cmfb OUTA OUTB INA INB VINV SENSE CORRECT VSS side=29.15u

* SENSE CAPACITORS
* Each capacitor samples its output against VINV. In the correct phase both top plates and both
* integrator plates INA and INB meet on one floating node, so only the summed (common-mode) charge
* moves. INA and INB must be plates that the integrator refers to VINV in that phase (C_S2A's
* right plates while they sample), never a virtual ground, because a virtual ground carries the
* amplifier's differential input error and would turn it into a state leak.
xca TOPA VINV cap_cmim w={side} l={side}
xcb TOPB VINV cap_cmim w={side} l={side}

* SENSE PHASE
xsa TOPA SENSE OUTA VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsb TOPB SENSE OUTB VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* CORRECTION PHASE
xra TOPA CORRECT SHARED VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrb TOPB CORRECT SHARED VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xia INA CORRECT SHARED VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ wider, carries the integrator plates' charge
xib INB CORRECT SHARED VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends cmfb
