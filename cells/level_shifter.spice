* Level shifter from VDDD to VDDH with enable
.subckt level_shifter Q QN EN DOUT VDDD VDDH VSS

* PULL-DOWNS
xpulla SHIFTA Q FOOTA VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long L has the most current at 0.45 V of gate drive
xpullb SHIFTB QN FOOTB VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfoota FOOTA EN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfootb FOOTB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CROSS-COUPLED LOADS
xloada SHIFTA SHIFTB VDDH VDDH sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak so the pull-downs win at VDDD 0.45 V and VDDH 1.32 V
xloadb SHIFTB SHIFTA VDDH VDDH sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* POWER-DOWN HOLD
* Both sides are pulled to VDDH, so the loads are off and the output is low whatever
* Q and QN do while VDDD collapses.
xholda SHIFTA EN VDDH VDDH sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xholdb SHIFTB EN VDDH VDDH sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* OUTPUT DRIVER
xoutp DOUT SHIFTA VDDH VDDH sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long channel, since it leaks from VDDH in power-down
xoutn DOUT SHIFTA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends level_shifter
