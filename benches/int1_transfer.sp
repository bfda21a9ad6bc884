Lisdra int1 transfer: INT1's error at +1/2 of full scale with the feedback pattern of that input
.param vin_fs=0.5 ten=1e-6 supply_t0={vdd} tramp=1e-9
.param cycles=22 kfirst=5
.csparam cycles_c = {cycles}
.csparam kfirst_c = {kfirst}
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/int1_slice.inc

xdut vdd vddh 0 vinp vinn vrefp vrefn clk en trim0 trim1 trim2 trim3 q qn dout imon int1_slice

* FEEDBACK PATTERN
* 1, 1, 1, 0 from the first cycle, the bits a loop settles to at +1/2 of full scale, so the
* input and the feedback cancel over every four cycles and what INT1 keeps is its own error.
* The flips fall 0.3 us after a rising clock edge, as the toggle wave's do.
vpattern pattern 0 pwl(0 1
+ {ten + tclk/2 + 0.3u + 3*tclk} 1 {ten + tclk/2 + 0.3u + 3*tclk + 20n} 0
+ {ten + tclk/2 + 0.3u + 4*tclk} 0 {ten + tclk/2 + 0.3u + 4*tclk + 20n} 1
+ {ten + tclk/2 + 0.3u + 7*tclk} 1 {ten + tclk/2 + 0.3u + 7*tclk + 20n} 0
+ {ten + tclk/2 + 0.3u + 8*tclk} 0 {ten + tclk/2 + 0.3u + 8*tclk + 20n} 1
+ {ten + tclk/2 + 0.3u + 11*tclk} 1 {ten + tclk/2 + 0.3u + 11*tclk + 20n} 0
+ {ten + tclk/2 + 0.3u + 12*tclk} 0 {ten + tclk/2 + 0.3u + 12*tclk + 20n} 1
+ {ten + tclk/2 + 0.3u + 15*tclk} 1 {ten + tclk/2 + 0.3u + 15*tclk + 20n} 0
+ {ten + tclk/2 + 0.3u + 16*tclk} 0 {ten + tclk/2 + 0.3u + 16*tclk + 20n} 1
+ {ten + tclk/2 + 0.3u + 19*tclk} 1 {ten + tclk/2 + 0.3u + 19*tclk + 20n} 0
+ {ten + tclk/2 + 0.3u + 20*tclk} 0 {ten + tclk/2 + 0.3u + 20*tclk + 20n} 1
+ )
bq q 0 v = {vdd} * v(pattern)
bqn qn 0 v = {vdd} * (1 - v(pattern))

* The slow corner stopped on "timestep too small" at clock edges with the default gmin.
.option gmin=1e-14

.include $ROOT/benches/trim_search.inc

.save v(xdut.x1p) v(xdut.x1n) v(xdut.xint1.x2p) v(xdut.xint1.x2n) v(vinp) v(vinn)
.save v(xdut.xint1.samplep) v(xdut.xint1.samplen) v(xdut.xint1.x1p) v(xdut.xint1.x1n)

.control
let tstop = ten_c + (cycles_c + 1)*tclk_c
tran 20n $&tstop 0 40n uic

* ERROR A CYCLE
* The voltage across CF at the end of phase 1 in every fourth cycle from kfirst; a straight
* line through them gives what INT1 keeps over a pattern, a1 times four cycles of its
* input-referred error. INT1 inverts, so a kept fall is a positive error.
let held = v(xdut.x1p) - v(xdut.x1n) - v(xdut.xint1.x2p) + v(xdut.xint1.x2n)
let count = floor((cycles_c - 1 - kfirst_c)/4) + 1
let held_at = vector(count)
let period_at = vector(count)
let index = 0
while index < count
  let at = ten_c + (kfirst_c + 4*index + 1)*tclk_c - 0.15u
  meas tran held_now find held at=$&at
  let held_at[index] = held_now
  let period_at[index] = index
  let index = index + 1
end
let period_offset = period_at - mean(period_at)
let held_offset = held_at - mean(held_at)
let kept = mean(period_offset*held_offset)/mean(period_offset*period_offset)
let int1_error_mv = -1000*kept/(4/32)

* SAMPLES IN THE LAST PATTERN
* The sampled input at the end of phase 2 and X1 at the end of each phase, averaged over the
* pattern's four cycles.
let sample = v(xdut.xint1.samplep) - v(xdut.xint1.samplen)
let input = v(vinp) - v(vinn)
let x1 = v(xdut.xint1.x1p) - v(xdut.xint1.x1n)
let residue = 0
let x1_phase2 = 0
let x1_phase1 = 0
let index = 0
while index < 4
  let cycle = cycles_c - 4 + index
  let end2 = ten_c + tclk_c/2 + cycle*tclk_c - 0.15u
  let end1 = ten_c + (cycle + 1)*tclk_c - 0.15u
  meas tran sample_now find sample at=$&end2
  meas tran input_now find input at=$&end2
  meas tran x1_now find x1 at=$&end2
  let residue = residue + (input_now - sample_now)/4
  let x1_phase2 = x1_phase2 + x1_now/4
  meas tran x1_now find x1 at=$&end1
  let x1_phase1 = x1_phase1 + x1_now/4
  let index = index + 1
end
let input_residue_mv = 1000*residue
let x1_phase2_mv = 1000*x1_phase2
let x1_phase1_mv = 1000*x1_phase1
echo "input_residue_mv = $&input_residue_mv"
echo "x1_phase2_mv = $&x1_phase2_mv"
echo "x1_phase1_mv = $&x1_phase1_mv"
echo "int1_error_mv = $&int1_error_mv"
.endc
.end
