* One-bit feedback DAC
.subckt dac Q QN VFBP VFBN VREFP VREFN VDDD VSS

* INPUT BUFFERS
xbufferpp DRIVEP Q VDDD VDDD sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbufferpn DRIVEP Q VSS VSS sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbuffernp DRIVEN QN VDDD VDDD sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuffernn DRIVEN QN VSS VSS sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* REFERENCE DRIVERS
* The PMOS sees only VREFP of gate drive (0.43 V at ss), where L = 0.3 um gives about
* three times the current of 0.13 um. Its well sits on VREFP, because VDDD collapses in
* power-down while the host may keep the references up.
xfbpp VFBP DRIVEP VREFP VREFP sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xfbpn VFBP DRIVEP VREFN VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfbnp VFBN DRIVEN VREFP VREFP sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xfbnn VFBN DRIVEN VREFN VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends dac
