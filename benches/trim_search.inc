* Trim search at 0.5 V and 27 C with the clock stopped, as the tester runs it.
* Every step is a short transient from rest, because the macro's latches and pump leave the
* operating point without a solution. Loop state is kept in variables, because a new transient
* hides the vectors of the last one.
.save i(vimon) v(xdut.vdda) v(xdut.vddr)
.control
option temp=27
alter @vsup[pwl] = [ 0 0 $&trim_ramp_c 0.5 ]
alter @ven[pulse] = [ $&vddh_c $&vddh_c 0 20n 20n 1 2 ]
alter vclkgate dc = 0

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
  tran 20n 30u 0 500n uic
  meas tran search_imon avg i(vimon) from=25u to=30u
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
let level0 = vddh_c * ($best_code - 2 * floor($best_code / 2))
let level1 = vddh_c * (floor($best_code / 2) - 2 * floor($best_code / 4))
let level2 = vddh_c * (floor($best_code / 4) - 2 * floor($best_code / 8))
let level3 = vddh_c * floor($best_code / 8)
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
tran 20n 30u 0 500n uic
meas tran search_imon avg i(vimon) from=25u to=30u
meas tran search_vdda avg v(xdut.vdda) from=25u to=30u
meas tran search_vddr avg v(xdut.vddr) from=25u to=30u
let trim_imon_na = abs(search_imon) * 1e9
echo "trim_code = $best_code"
echo "trim_imon_na = $&trim_imon_na"
echo "trim_vdda = $&search_vdda"
echo "trim_vddr = $&search_vddr"
destroy all

* BACK TO THE CORNER
* reset puts back every source and the corner's temperature, and clears what the devices kept
* from the search. Restoring the sources by alter alone left a slow-corner conversion that
* stopped with every node NaN 1 us after the first clock edge.
reset
let level0 = vddh_c * ($best_code - 2 * floor($best_code / 2))
let level1 = vddh_c * (floor($best_code / 2) - 2 * floor($best_code / 4))
let level2 = vddh_c * (floor($best_code / 4) - 2 * floor($best_code / 8))
let level3 = vddh_c * floor($best_code / 8)
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
.endc
