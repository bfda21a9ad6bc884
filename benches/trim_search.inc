* Trim search at 0.5 V and 27 C with the clock stopped, as the tester runs it.
* IMON depends on the header and the replica alone, so the search runs on a second circuit of
* those two (trim_circuit.cir) and leaves the deck's circuit alone until it sets the kept code.
* Every step is a transient from rest, because the header has no operating point with the clock
* stopped. IMON settles to 1e-4 within 4 us of the supply ramp's end at every corner, so a step
* lasts 10 us. Loop state is kept in variables, because a new transient hides the vectors of
* the last one.
.control

* SEARCH CIRCUIT
* The deck's lines up to cells.spice hold the corner's models and options (header.spice in a
* command bench's deck), so they are copied for the search circuit. The deck is the only .sp
* file in its run folder. ngspice does not redirect a shell command's output, so sed writes the
* file itself.
shell sed -n "2,/cells.spice/w trim_models.spice" *.sp
source benches/trim_circuit.cir
option temp=27

set best_code = 0
set best_error = 1
set code = 0
while $code < 16
  let level0 = vddh_c * ($code - 2 * floor($code / 2))
  let level1 = vddh_c * (floor($code / 2) - 2 * floor($code / 4))
  let level2 = vddh_c * (floor($code / 4) - 2 * floor($code / 8))
  let level3 = vddh_c * floor($code / 8)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  tran 20n 10u 0 500n uic
  meas tran search_imon avg i(vimon) from=8u to=10u
  let miss = abs(abs(search_imon) - i_rep_c)
  if miss < $best_error
    set best_code = $code
    set best_error = "$&miss"
  end
  destroy all
  let next = $code + 1
  set code = "$&next"
end

* KEEP THE NEAREST CODE
* The search circuit's VDDA has no amplifier load and sits near VDD, so only VDDR is printed.
let level0 = vddh_c * ($best_code - 2 * floor($best_code / 2))
let level1 = vddh_c * (floor($best_code / 2) - 2 * floor($best_code / 4))
let level2 = vddh_c * (floor($best_code / 4) - 2 * floor($best_code / 8))
let level3 = vddh_c * floor($best_code / 8)
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
tran 20n 10u 0 500n uic
meas tran search_imon avg i(vimon) from=8u to=10u
meas tran search_vddr avg v(vddr) from=8u to=10u
let trim_imon_na = abs(search_imon) * 1e9
echo "trim_code = $best_code"
echo "trim_imon_na = $&trim_imon_na"
echo "trim_vddr = $&search_vddr"
destroy all

* BACK TO THE DECK
* remcirc drops the search circuit, and the deck's circuit is current again at its corner's
* temperature.
remcirc
let level0 = vddh_c * ($best_code - 2 * floor($best_code / 2))
let level1 = vddh_c * (floor($best_code / 2) - 2 * floor($best_code / 4))
let level2 = vddh_c * (floor($best_code / 4) - 2 * floor($best_code / 8))
let level3 = vddh_c * floor($best_code / 8)
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
.endc
