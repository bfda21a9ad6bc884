Lisdra header block: trim search, corner supply and power-down
.param i_rep=160n tclk=7.8125u

* SUPPLIES
vsup vdd_s 0 dc {vdd}
rsup vdd_s vdd 100
csup vdd 0 1n
vhost vddh_s 0 dc {vddh}
rhost vddh_s vddh 100
chost vddh 0 1n

* CONTROL PINS
ven en_s 0 dc {vddh}
ren en_s en 1k
vclk clk_s 0 dc 0
rclk clk_s clk 1k
vtrim0 trim0_s 0 dc 0
rtrim0 trim0_s trim0 1k
vtrim1 trim1_s 0 dc 0
rtrim1 trim1_s trim1 1k
vtrim2 trim2_s 0 dc 0
rtrim2 trim2_s trim2 1k
vtrim3 trim3_s 0 dc 0
rtrim3 trim3_s trim3 1k
vimon imon 0 dc 0

* DEVICE UNDER TEST AND ITS LOADS
xdut vdd vddh 0 en trim0 trim1 trim2 trim3 vdda vddr vddd well wellr header
xreplica vddr imon 0 wellr replica
xclock clk p1 p2 p1e p2e strobe vddd 0 clock_gen
xbooster p1 p2 p1e p2e p1b p2b p1eb p2eb p1bn p2bn vboost vddd vddh en 0 booster
cp1b p1b 0 0.2p
cp2b p2b 0 0.2p
cp1eb p1eb 0 0.2p
cp2eb p2eb 0 0.2p

* AMPLIFIER LOAD
* The 136 amplifier unit inverters and the two bias units, diode-connected as they stand
* with the clock stopped near their trip points.
xloadn load load 0 0 sg13_lv_nmos w=69u l=2u ng=138 ad=13.8p as=13.8p pd=193u ps=193u
xloadp load load vdda well sg13_lv_pmos w=1380u l=0.3u ng=138 ad=276p as=276p pd=2900u ps=2900u
cvdda vdda 0 2p

.csparam vddh_c = {vddh}
.csparam vdd_c = {vdd}
.csparam i_rep_c = {i_rep}

.control
set corner_temp = $temp
let vdd_corner = vdd_c

* TRIM SEARCH AT 0.5 V AND 27 C
option temp=27
alter vsup dc = 0.5
let best_code = 0
let best_error = 1
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alter vtrim0 dc = bit0*vddh_c
  alter vtrim1 dc = bit1*vddh_c
  alter vtrim2 dc = bit2*vddh_c
  alter vtrim3 dc = bit3*vddh_c
  op
  let imon = abs(i(vimon))
  let imon_na = imon*1e9
  let vdda_code = v(vdda)
  echo "code $&code imon_na $&imon_na vdda $&vdda_code"
  let miss = abs(imon - i_rep_c)
  if miss < best_error
    let best_code = code
    let best_error = miss
  end
  destroy all
  let code = code + 1
end

let bit0 = best_code - 2*floor(best_code/2)
let bit1 = floor(best_code/2) - 2*floor(best_code/4)
let bit2 = floor(best_code/4) - 2*floor(best_code/8)
let bit3 = floor(best_code/8)
alter vtrim0 dc = bit0*vddh_c
alter vtrim1 dc = bit1*vddh_c
alter vtrim2 dc = bit2*vddh_c
alter vtrim3 dc = bit3*vddh_c
op
let trim_imon_na = abs(i(vimon))*1e9
let trim_vdda = v(vdda)
let trim_vddr = v(vddr)
let trim_vddd = v(vddd)
let trim_iload_na = abs(i(vsup))*1e9
echo "trim_code = $&best_code"
echo "trim_imon_na = $&trim_imon_na"
echo "trim_vdda = $&trim_vdda"
echo "trim_vddr = $&trim_vddr"
echo "trim_vddd = $&trim_vddd"
echo "trim_vdd_na = $&trim_iload_na"
destroy all

* CODE HELD AT THE CORNER
* The operating point fails at 0 C on the floating pump nodes, so the corner settles in a transient.
option temp=$corner_temp
alter vsup dc = vdd_corner
tran 10n 20u uic
meas tran corner_vdda find v(vdda) at=20u
meas tran corner_vddr find v(vddr) at=20u
meas tran corner_imon find i(vimon) at=20u
let corner_imon_na = abs(corner_imon)*1e9
echo "corner_imon_na = $&corner_imon_na"
destroy all

* POWER-DOWN, CLOCK HELD AT EACH LEVEL, TRIM 0000 AND 1111
alter ven dc = 0
let worst = 0
foreach clock 0 1
  foreach trim 0 1
    alter vclk dc = $clock * vddh_c
    alter vtrim0 dc = $trim * vddh_c
    alter vtrim1 dc = $trim * vddh_c
    alter vtrim2 dc = $trim * vddh_c
    alter vtrim3 dc = $trim * vddh_c
    tran 1u 200u
    meas tran ivdd avg i(vsup) from=150u to=200u
    meas tran ivddh avg i(vhost) from=150u to=200u
    meas tran vboost_end find v(vboost) at=200u
    meas tran vddd_end find v(vddd) at=200u
    let vdd_na = -ivdd*1e9
    let vddh_na = -ivddh*1e9
    let both = vdd_na + vddh_na
    echo "pd_clk{$clock}_trim{$trim}_vdd_na = $&vdd_na"
    echo "pd_clk{$clock}_trim{$trim}_vddh_na = $&vddh_na"
    echo "pd_clk{$clock}_trim{$trim}_vddd = $&vddd_end"
    if both > worst
      let worst = both
    end
    destroy all
  end
end
echo "powerdown_na = $&worst"
.endc
.end
