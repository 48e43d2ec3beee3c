Khusar adc_mid: mid-scale inputs right after full scale of the other sign
* =============================================================================
* adc_mid.sp  --  codes 127 and 128 after a full-scale history
* =============================================================================
.include $ROOT/benches/adc_fixture.spice

* -----------------------------------------------------------------------------
* Stimulus values
* -----------------------------------------------------------------------------
* Full scale is the centre of code 0 or 255. Each mid-scale input lies a
* quarter LSB from the MSB decision, and follows a conversion that took
* every plate of the other side down.
.param full = {127.5*lsb}
.param near = {0.25*lsb}
.param v0   = {-full}
.param v1   = {near}
.param v2   = {full}
.param v3   = {-near}

* Conversion k samples at edge 2.5 + 9k periods; its successor's input is
* applied a quarter period after the fourth edge of its hold.
.param tc0 = {(2.5 + 9*0 + 4.25)*period}
.param tc1 = {(2.5 + 9*1 + 4.25)*period}
.param tc2 = {(2.5 + 9*2 + 4.25)*period}

* -----------------------------------------------------------------------------
* Differential input
* -----------------------------------------------------------------------------
vinp inp_src 0 pwl(0 {vcm+v0/2}
+ {tc0} {vcm+v0/2} {tc0+tedge} {vcm+v1/2}  {tc1} {vcm+v1/2} {tc1+tedge} {vcm+v2/2}
+ {tc2} {vcm+v2/2} {tc2+tedge} {vcm+v3/2})
vinn inn_src 0 pwl(0 {vcm-v0/2}
+ {tc0} {vcm-v0/2} {tc0+tedge} {vcm-v1/2}  {tc1} {vcm-v1/2} {tc1+tedge} {vcm-v2/2}
+ {tc2} {vcm-v2/2} {tc2+tedge} {vcm-v3/2})

.control
save v(clk) v(start) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdig)

if @vtight[dc] > 0.5
  option reltol=1e-5
end

* -----------------------------------------------------------------------------
* Run and inputs
* -----------------------------------------------------------------------------
let tclk   = 1/450e3
let lsb    = 2*@vref[dc]/256
let inputs    = vector(4)
let inputs[0] = -127.5*lsb
let inputs[1] = 0.25*lsb
let inputs[2] = 127.5*lsb
let inputs[3] = -0.25*lsb
let tstop  = (2.5 + 9*4 + 1.25)*tclk
tran 20n $&tstop

* -----------------------------------------------------------------------------
* Logic waveforms for the code post script
* -----------------------------------------------------------------------------
let half = v(vdig)[0]/2
echo "period $&tclk" > adc_inputs.txt
echo "threshold $&half" >> adc_inputs.txt
echo "lsb $&lsb" >> adc_inputs.txt
let k = 0
while k < 4
  let level = inputs[k]
  echo "input $&level" >> adc_inputs.txt
  let k = k + 1
end
* Times are written to 17 significant digits, which tell every pair of
* doubles apart. At the default 9, two steps of a long run can print alike.
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata adc_logic.txt v(clk) v(start) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
