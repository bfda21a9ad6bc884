* Current replica of the amplifier inverters on the header slice
.subckt replica VDDR IMON VSS WELL

* DIODE-CONNECTED INVERTER
* 18 amplifier units in parallel, one eighth of the 144 in the amplifiers, in the same fingers.
xn REPLICA REPLICA IMON VSS sg13_lv_nmos w=9u l=2u ng=18 ad=3.06p as=3.06p pd=21.24u ps=21.24u $ 0.5/2 um unit fingers
xp REPLICA REPLICA VDDR WELL sg13_lv_pmos w=180u l=0.3u ng=18 ad=61.2p as=61.2p pd=192.24u ps=192.24u $ 10/0.3 um unit fingers

.ends replica
