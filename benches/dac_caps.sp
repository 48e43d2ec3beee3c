Khusar DAC array ratios and top-plate parasitic
* =============================================================================
* dac_caps.sp  --  bit-weight ratios and parasitic of t, one array
* =============================================================================
* t is driven and each bottom plate returns to ground through its driver's
* 1 kOhm. By reciprocity the current into a bottom plate is the charge that
* bit moves onto t, so one frequency point gives all seven weights.

* -----------------------------------------------------------------------------
* Top plate drive
* -----------------------------------------------------------------------------
vtsrc    tsrc  0  dc 0 ac 1
rt       tsrc  t  1k

* -----------------------------------------------------------------------------
* Bottom plates at the driver output
* -----------------------------------------------------------------------------
vbsrc    bsrc  0  0
rb6      bsrc  b6  1k
rb5      bsrc  b5  1k
rb4      bsrc  b4  1k
rb3      bsrc  b3  1k
rb2      bsrc  b2  1k
rb1      bsrc  b1  1k
rb0      bsrc  b0  1k

* x has no DC path in hold but the leakage of its reset switch. This stands
* in for it and moves x by under 1e-5 of its swing at 10 kHz.
rx       x  0  1e12

xarray   t x b6 b5 b4 b3 b2 b1 b0 0  dac_array

.control
set num_threads=1
ac lin 1 10k 10k

* -----------------------------------------------------------------------------
* Weights and parasitic of t
* -----------------------------------------------------------------------------
let omega = 2*pi*10e3
let weights = vector(7)*0
let weights[6] = imag(v(b6)/v(t))/(1e3*omega)
let weights[5] = imag(v(b5)/v(t))/(1e3*omega)
let weights[4] = imag(v(b4)/v(t))/(1e3*omega)
let weights[3] = imag(v(b3)/v(t))/(1e3*omega)
let weights[2] = imag(v(b2)/v(t))/(1e3*omega)
let weights[1] = imag(v(b1)/v(t))/(1e3*omega)
let weights[0] = imag(v(b0)/v(t))/(1e3*omega)
let total = imag((v(tsrc) - v(t))/v(t))/(1e3*omega)
let switched = mean(weights)*7

* Every weight must be positive and t must hold more than the weights.
if vecmin(weights) <= 0 | total <= switched
  echo dac_caps: weights or total capacitance of t out of range
  quit 1
end

* -----------------------------------------------------------------------------
* Ratio error against 64 to 1, in LSB
* -----------------------------------------------------------------------------
let ideal = 2^vector(7)
let errors = 127*weights/switched - ideal
let ratio_error_lsb = vecmax(abs(errors))
let t_parasitic_ff = (total - switched)*1e15
let lsb_ff = switched/127*1e15
echo "ratio_error_lsb = $&ratio_error_lsb"
echo "t_parasitic_ff = $&t_parasitic_ff"
echo "lsb_ff = $&lsb_ff"
print errors
quit 0
.endc
.end
