* Decks set vin_fs (input, full-scale units), ten (EN rise), supply_t0 and tramp (supply ramp),
* and instantiate their own xdut.
.param tclk = 7.8125u
.param tedge = 5n
.param vcm = {vdd/2}
.param vin_diff = {vin_fs*0.4}
.param i_rep = 160n

* SUPPLIES
vsup vdd_s 0 pwl(0 {supply_t0} {tramp} {vdd})
rsup vdd_s vdd 100
chost_vdd vdd 0 1n
vhost vddh_s 0 dc {vddh}
rhost vddh_s vddh 100
chost_vddh vddh 0 1n

* REFERENCES AND INPUT
vrefp vrefp_s 0 dc {vcm + 0.2}
rrefp vrefp_s vrefp 1k
vrefn vrefn_s 0 dc {vcm - 0.2}
rrefn vrefn_s vrefn 1k
vinp vinp_s 0 dc {vcm + vin_diff/2}
rinp vinp_s vinp 1k
vinn vinn_s 0 dc {vcm - vin_diff/2}
rinn vinn_s vinn 1k

* CLOCK AND ENABLE
* The clock is a piecewise-linear wave with every edge written out, because a periodic pulse
* source rounds some edges into the period before and ngspice then stopped with "timestep too
* small". vclkgate stops it and vclkhold sets a held level.
.include clock_wave.inc
vclkgate clk_gate 0 dc 1
bclk clk_src 0 v = {vddh} * v(clk_wave) * v(clk_gate)
vclkhold clk_s clk_src dc 0
rclk clk_s clk 1k
ven en_s 0 pulse(0 {vddh} {ten} 20n 20n 1 2)
ren en_s en 1k

* TRIM PINS
vtrim0 trim0_s 0 dc 0
rtrim0 trim0_s trim0 1k
vtrim1 trim1_s 0 dc 0
rtrim1 trim1_s trim1 1k
vtrim2 trim2_s 0 dc 0
rtrim2 trim2_s trim2 1k
vtrim3 trim3_s 0 dc 0
rtrim3 trim3_s trim3 1k

* TESTER MONITOR AND HOST LOAD
vimon imon 0 dc 0
cdout dout 0 50f

.csparam vddh_c = {vddh}
.csparam vdd_c = {vdd}
.csparam supply_t0_c = {supply_t0}
.csparam tramp_c = {tramp}
.csparam i_rep_c = {i_rep}
.csparam tclk_c = {tclk}
.csparam tedge_c = {tedge}
.csparam ten_c = {ten}
