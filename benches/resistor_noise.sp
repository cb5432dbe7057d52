resistor_noise: thermal noise of one res_high_po against 4kT/R
* ----------------------------------------------------------------------------
* resistor_noise.sp    res_high_po noise density against 4kTR
* ----------------------------------------------------------------------------

.option num_threads=1
* KLU breaks .noise, so the Sparse solver is chosen explicitly
.option sparse
.param length=20

* resistor alone from the supply, body grounded, fed by a test current
Vdd vdd 0 {vdd}
Itest vdd top dc 1u ac 1
XR top vdd 0 sky130_fd_pr__res_high_po w=0.35 l={length}

* simulator temperature in kelvin, for 4kT
Btemp kelvin 0 v = temper + 273.15
Rtemp kelvin 0 1

.control
op
let r_dc = (v(top) - v(vdd)) / 1u
let t_k = v(kelvin)
noise v(top) Itest lin 3 1e3 1e4
setplot noise1
let r_ohm = op1.r_dc
let temperature = op1.t_k
let noise_nv = onoise_spectrum[1] * 1e9
let thermal_nv = sqrt(4 * 1.380649e-23 * temperature * r_ohm) * 1e9
let power_ratio = (noise_nv / thermal_nv)^2
echo "r_dc_ohm = $&r_ohm"
echo "temperature_k = $&temperature"
echo "noise_nv = $&noise_nv"
echo "thermal_nv = $&thermal_nv"
echo "power_ratio = $&power_ratio"
.endc
.end
