* Double-tail dynamic comparator with NAND SR latch
.subckt comparator INP INN STROBE Q QN VDDD VSS

* STROBE BUFFERS
* Logic here uses L = 0.3 um. At ss and 0 C with 0.45 V the halo implant gives it
* about ten times the NMOS current and twice the PMOS current of 0.13 um.
xstrobenp STROBEN STROBE VDDD VDDD sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xstrobenn STROBEN STROBE VSS VSS sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstrobedp STROBED STROBEN VDDD VDDD sg13_lv_pmos w=3u l=0.3u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ PMOS is eight times weaker at ss
xstrobedn STROBED STROBEN VSS VSS sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* PREAMPLIFIER
* The inputs sit near 0.25 V at ss, where a 0.5 um NMOS carries about 50 times the current
* of a 0.13 um one, so the pair and the latch release devices use long channels.
xtail TAIL STROBED VSS VSS sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ limits the preamplifier so its outputs do not collapse before the latch resolves
xinp DP INP TAIL VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u $ 8 um2 a side, 3.4 mV sigma in all
xinn DN INN TAIL VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.4u
xprechp DP STROBED VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xprechn DN STROBED VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* LATCH
xlatchtail TOP STROBEN VDDD VDDD sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xreleasep LP DP VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds LP low until DP falls
xreleasen LN DN VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlatchnp LP LN VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlatchnn LN LP VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlatchpp LP LN TOP VDDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlatchpn LN LP TOP VDDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Wire estimates on the latch nodes, with the four gates they drive. They differ by 5% because
* two exactly equal nodes, with exactly equal inputs, stopped ngspice at the balance point. With
* 1 fF a regenerating latch still stopped whole-macro transients now and then (every node NaN).
cw_lp LP VSS 5f
cw_ln LN VSS 5.25f

* LATCH BUFFERS
xsetp SETN LP VDDD VDDD sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsetn SETN LP VSS VSS sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xresetp RESETN LN VDDD VDDD sg13_lv_pmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xresetn RESETN LN VSS VSS sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR LATCH
xqp1 Q SETN VDDD VDDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqp2 Q QN VDDD VDDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqn1 Q SETN QSTACK VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqn2 QSTACK QN VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqnp1 QN RESETN VDDD VDDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqnp2 QN Q VDDD VDDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqnn1 QN RESETN QNSTACK VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqnn2 QNSTACK Q VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends comparator
