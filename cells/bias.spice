* Trip-point bias from a diode-connected copy of the amplifier inverter
.subckt bias VDDA VSS VINV WELL

* DIODE-CONNECTED INVERTER
xn VINV VINV VSS VSS sg13_lv_nmos w=1u l=2u ng=2 ad=0.34p as=0.34p pd=2.36u ps=2.36u $ two units, the same geometry as A1
xp VINV VINV VDDA WELL sg13_lv_pmos w=20u l=0.3u ng=2 ad=6.8p as=6.8p pd=21.36u ps=21.36u

* DECOUPLING
xc VINV VSS cap_cmim w=28.2u l=28.2u $ 1.2 pF against the switch kicks from CH and the CMFB
.ends bias
