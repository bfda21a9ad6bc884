Lisdra trim search: header and replica on the tester's pins
* The deck's corner lines and cells, up to cells.spice, copied by trim_search.inc.
.include trim_models.spice

* SUPPLIES
vsup vdd_s 0 pwl(0 0 2u 0.5)
rsup vdd_s vdd 100
chost_vdd vdd 0 1n
vhost vddh_s 0 dc {vddh}
rhost vddh_s vddh 100
chost_vddh vddh 0 1n

* ENABLE AND TRIM PINS
ven en_s 0 dc {vddh}
ren en_s en 1k
vtrim0 trim0_s 0 dc 0
rtrim0 trim0_s trim0 1k
vtrim1 trim1_s 0 dc 0
rtrim1 trim1_s trim1 1k
vtrim2 trim2_s 0 dc 0
rtrim2 trim2_s trim2 1k
vtrim3 trim3_s 0 dc 0
rtrim3 trim3_s trim3 1k

* HEADER AND REPLICA
* Every deck instantiates these two first as well. ngspice seeds each circuit alike, so a
* mismatch sample draws the same devices here as in the deck only while the order holds.
xheader vdd vddh 0 en trim0 trim1 trim2 trim3 vdda vddr vddd well wellr header
xreplica vddr imon 0 wellr replica
vimon imon 0 dc 0

.save i(vimon) v(vdda) v(vddr)
.end
