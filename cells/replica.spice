* Current replica of the amplifier inverters on the header slice
.subckt replica VDDR IMON VSS

* DIODE-CONNECTED INVERTER
* 17 amplifier units in parallel, one eighth of the 136 in the amplifiers, in the same fingers.
xn REPLICA REPLICA IMON VSS sg13_lv_nmos w=8.5u l=2u ng=17 ad=2.89p as=2.89p pd=20.06u ps=20.06u $ 0.5/2 um unit fingers
xp REPLICA REPLICA VDDR VDDR sg13_lv_pmos w=170u l=0.3u ng=17 ad=57.8p as=57.8p pd=181.56u ps=181.56u $ 10/0.3 um unit fingers

.ends replica
