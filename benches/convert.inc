* Conversion run: the clock starts half a cycle after EN; waveforms go to wave.txt.
* Steps are held to 20 ns: with 50 ns the slow dc deck stopped with "timestep too small" at
* 333.94 us (design notes, whole-macro transients that stop).
.csparam cycles_c = {cycles}
.csparam vin_fs_c = {vin_fs}
.csparam window_start_c = {window_start}
.save v(dout) v(xdut.vboost) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vinv) v(xdut.vdda) i(vsup)
.control
let tstop = ten_c + (cycles_c + 1) * tclk_c
rusage time
tran 20n $&tstop 0 20n uic
wrdata wave.txt v(dout) v(xdut.vboost) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vinv) v(xdut.vdda) i(vsup)
echo "tclk = $&tclk_c" > run.txt
echo "ten = $&ten_c" >> run.txt
echo "cycles = $&cycles_c" >> run.txt
echo "vin_fs = $&vin_fs_c" >> run.txt
echo "window_start = $&window_start_c" >> run.txt
echo "vddh = $&vddh_c" >> run.txt
echo "vdd = $&vdd_c" >> run.txt
rusage time
.endc
