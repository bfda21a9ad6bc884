Lisdra clock generator block: phase gaps, early phases, strobe and supply current
.param tclk=7.8125u ten=1u cycles=4

* SUPPLIES
vsup vdd_s 0 dc {vdd}
rsup vdd_s vdd 100
csup vdd 0 1n
vhost vddh_s 0 dc {vddh}
rhost vddh_s vddh 100
chost vddh 0 1n

* CONTROL PINS
ven en_s 0 pulse(0 {vddh} {ten} 20n 20n 1 2)
ren en_s en 1k
vclk clk_s 0 pulse(0 {vddh} {ten + tclk/2} 20n 20n {tclk/2 - 20n} {tclk})
rclk clk_s clk 1k

* SUPPLY FROM ITS OWN CELL
xheader vdd vddh 0 en 0 0 0 0 vdda vddr vddd well wellr header
cvdda vdda 0 2p

* DEVICE UNDER TEST
xdut clk p1 p2 p1e p2e strobe vddd 0 clock_gen

* NEXT STAGES
* The booster with its switch gate load (7 um of gates and wiring a phase), and the
* comparator's strobe inverter.
xbooster p1 p2 p1e p2e p1b p2b p1eb p2eb p1bn p2bn vboost vddd vddh en 0 booster
cp1b p1b 0 25f
cp2b p2b 0 25f
cp1eb p1eb 0 25f
cp2eb p2eb 0 25f
xstrobep strobe_n strobe vddd vddd sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xstroben strobe_n strobe 0 0 sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.csparam tclk_c = {tclk}
.csparam ten_c = {ten}
.csparam cycles_c = {cycles}

.control
save v(clk) v(vddd) v(p1) v(p2) v(p1e) v(p2e) v(strobe)
let tstop = ten_c + (cycles_c + 0.5)*tclk_c
tran 2n $&tstop

* LAST CYCLE, HALF OF VDDD
let tlevel = tstop - 0.1e-6
meas tran vddd_level find v(vddd) at=$&tlevel
let half = vddd_level/2
let trise = ten_c + tclk_c/2 + (cycles_c - 1)*tclk_c - 0.2e-6
let tfall = trise + tclk_c/2
meas tran clk_rise when v(clk)=0.6 rise=1 td=$&trise
meas tran clk_fall when v(clk)=0.6 fall=1 td=$&tfall
meas tran p2_fall when v(p2)=$&half fall=1 td=$&trise
meas tran p2e_fall when v(p2e)=$&half fall=1 td=$&trise
meas tran p1_rise when v(p1)=$&half rise=1 td=$&trise
meas tran p1e_rise when v(p1e)=$&half rise=1 td=$&trise
meas tran strobe_rise when v(strobe)=$&half rise=1 td=$&trise
meas tran p1_fall when v(p1)=$&half fall=1 td=$&tfall
meas tran p1e_fall when v(p1e)=$&half fall=1 td=$&tfall
meas tran strobe_fall when v(strobe)=$&half fall=1 td=$&tfall
meas tran p2_rise when v(p2)=$&half rise=1 td=$&tfall
meas tran p2e_rise when v(p2e)=$&half rise=1 td=$&tfall
let gap12_ns = (p2_rise - p1_fall)*1e9
let gap21_ns = (p1_rise - p2_fall)*1e9
let early1_ns = (p1_fall - p1e_fall)*1e9
let early2_ns = (p2_fall - p2e_fall)*1e9
let early1_rise_ns = (p1e_rise - p1_rise)*1e9
let early2_rise_ns = (p2e_rise - p2_rise)*1e9
let clk_to_p1_ns = (p1_rise - clk_rise)*1e9
let clk_to_p2_ns = (p2_rise - clk_fall)*1e9
let strobe_rise_ns = (strobe_rise - p1_rise)*1e9
let strobe_fall_ns = (strobe_fall - p1_fall)*1e9
echo "vddd_level = $&vddd_level"
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "early1_ns = $&early1_ns"
echo "early2_ns = $&early2_ns"
echo "early1_rise_ns = $&early1_rise_ns"
echo "early2_rise_ns = $&early2_rise_ns"
echo "clk_to_p1_ns = $&clk_to_p1_ns"
echo "clk_to_p2_ns = $&clk_to_p2_ns"
echo "strobe_rise_ns = $&strobe_rise_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"

.endc
.end
