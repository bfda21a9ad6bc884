Lisdra booster block: wake-up from EN, ripple, boosted phase timing and supply current
.param tclk=7.8125u ten=1u cycles=20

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

* SUPPLY AND PHASES FROM THEIR OWN CELLS
xheader vdd vddh 0 en 0 0 0 0 vdda vddr vddd well wellr header
xclock clk p1 p2 p1e p2e strobe vddd 0 clock_gen

* DEVICE UNDER TEST
xdut p1 p2 p1e p2e p1b p2b p1eb p2eb p1bn p2bn vboost vddd vddh en 0 booster

* SWITCH GATE LOAD
* The busiest phase (P1EB) carries 7 um of 0.13 um switch gates in INT1, INT2 and the CMFB,
* about 10 fF, plus 10 fF of wiring. 25 fF allows some margin.
cp1b p1b 0 25f
cp2b p2b 0 25f
cp1eb p1eb 0 25f
cp2eb p2eb 0 25f
cvdda vdda 0 2p

.csparam tclk_c = {tclk}
.csparam ten_c = {ten}
.csparam cycles_c = {cycles}

.control
save v(vboost) v(vddd) v(clk) v(p1) v(p2) v(p1b) v(p2b) v(p1eb) v(p2eb) i(vsup) i(vhost)
let tstop = ten_c + (cycles_c + 0.5)*tclk_c
* A 2 ns step limit keeps the fast corner from stopping on a timestep error at the pump edges.
tran 2n $&tstop 0 2n

* VBOOST JUST BEFORE EVERY RISING CLK EDGE
let samples = vector(cycles_c)
let k = 0
while k < cycles_c
  let t = ten_c + tclk_c/2 + k*tclk_c - 20e-9
  meas tran sample find v(vboost) at=$&t
  let samples[k] = sample
  echo "vboost_cycle_$&k = $&sample"
  let k = k + 1
end

* WAKE-UP: FIRST CYCLE FROM WHICH EVERY SAMPLE STAYS WITHIN 5% OF THE MEAN OF THE LAST 8
let final = mean(samples[cycles_c - 8, cycles_c - 1])
let wake = cycles_c
let k = cycles_c - 1
let inside = 1
while k >= 0
  if abs(samples[k] - final) > 0.05*final
    let inside = 0
  end
  if inside = 1
    let wake = k
  end
  let k = k - 1
end
echo "vboost_final = $&final"
echo "wakeup_cycles = $&wake"

* RIPPLE AND CURRENT OVER THE LAST TWO CYCLES
let t1 = ten_c + tclk_c/2 + (cycles_c - 2)*tclk_c
let t2 = t1 + 2*tclk_c
meas tran vboost_max max v(vboost) from=$&t1 to=$&t2
meas tran vboost_min min v(vboost) from=$&t1 to=$&t2
meas tran vddd_min min v(vddd) from=$&t1 to=$&t2
meas tran ivdd avg i(vsup) from=$&t1 to=$&t2
meas tran ivddh avg i(vhost) from=$&t1 to=$&t2
let ripple_pct = 100*(vboost_max - vboost_min)/final
let vdd_na = -ivdd*1e9
let vddh_na = -ivddh*1e9
echo "ripple_pct = $&ripple_pct"
echo "vdd_na = $&vdd_na"
echo "vddh_na = $&vddh_na"

* BOOSTED PHASE TIMING IN THE LAST CYCLE
let trise = ten_c + tclk_c/2 + (cycles_c - 1)*tclk_c - 0.2e-6
let tfall = trise + tclk_c/2
let half = final/2
meas tran p2b_fall when v(p2b)=$&half fall=1 td=$&trise
meas tran p1b_rise when v(p1b)=$&half rise=1 td=$&trise
meas tran p2eb_fall when v(p2eb)=$&half fall=1 td=$&trise
meas tran p1b_fall when v(p1b)=$&half fall=1 td=$&tfall
meas tran p2b_rise when v(p2b)=$&half rise=1 td=$&tfall
meas tran p1eb_fall when v(p1eb)=$&half fall=1 td=$&tfall
let gap12_ns = (p2b_rise - p1b_fall)*1e9
let gap21_ns = (p1b_rise - p2b_fall)*1e9
let early1_ns = (p1b_fall - p1eb_fall)*1e9
let early2_ns = (p2b_fall - p2eb_fall)*1e9
echo "boosted_gap12_ns = $&gap12_ns"
echo "boosted_gap21_ns = $&gap21_ns"
echo "boosted_early1_ns = $&early1_ns"
echo "boosted_early2_ns = $&early2_ns"
.endc
.end
