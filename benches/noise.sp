Lisdra noise: INT1's input sampling and A1, for the model's input-referred noise estimate
.param vdda_bias={0.66*vdd} well_bias={0.66*vdd} vinv_bias={0.33*vdd} vboost_bias={2*vdd}
.param vcm={vdd/2}

* SAMPLING
* One input switch of INT1 on, its boosted NMOS and the PMOS beside it, onto Cs. The
* integrated noise across Cs is what one sampling leaves.
vcm cm 0 dc {vcm} ac 1
vgate gate 0 dc {vboost_bias}
vgaten gaten 0 dc 0
vwell_refp wellp 0 dc {vcm + 0.2}
xswitchn cm gate sample 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=0.68p pd=5.36u ps=0.68u
xswitchp cm gaten sample wellp sg13_lv_pmos w=2u l=0.3u ng=2 ad=0.68p as=0.34p pd=3.36u ps=0.68u
vx1 x1_hold 0 dc {vinv_bias}
xcs x1_hold sample cap_cmim w=7.25u l=7.25u

* A1 IN ITS STORING PHASE
* A1 with CT from X1 to Y1 and CH from Y1 to VINV, as in phase 2; a large resistor puts X1 at
* the trip point for the operating point. Y1's integrated noise is what CT stores.
vdda vdda 0 dc {vdda_bias} ac 1
vwell well 0 dc {well_bias}
vinv vinv 0 dc {vinv_bias}
xa1 x1p x1n y1p y1n vdda 0 well inv_amp units=2
xctp x1p y1p cap_cmim w=29u l=29u
xchp y1p vinv cap_cmim w=29u l=29u
rbiasp y1p x1p 1e12
xctn x1n y1n cap_cmim w=29u l=29u
xchn y1n vinv cap_cmim w=29u l=29u
rbiasn y1n x1n 1e12
cx1p x1p 0 79f
cx1n x1n 0 79f

.control
let fmax = 100e9
noise v(sample) vcm dec 20 1 $&fmax
let sampling_uv = 1e6*noise2.onoise_total
set sampling_uv = "$&sampling_uv"
noise v(y1p) vdda dec 20 1 $&fmax
let a1_uv = 1e6*noise4.onoise_total
set a1_uv = "$&a1_uv"
* the input sees each sampling twice a cycle (input and reference) and each switch opens and
* closes, and CDS stores and subtracts A1's noise, on both sides of the differential pair
let input_uv = sqrt(8*$sampling_uv^2 + 4*$a1_uv^2)
echo "sampling_noise_uv = $sampling_uv"
echo "a1_noise_uv = $a1_uv"
echo "input_noise_estimate_uv = $&input_uv"
.endc
.end
