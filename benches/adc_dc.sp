Khusar adc_dc: whole converter on the 16 DC code centres
* =============================================================================
* adc_dc.sp  --  whole converter, DC codes, end of conversion, power
* =============================================================================
.include $ROOT/benches/adc_fixture.spice

* -----------------------------------------------------------------------------
* Stimulus values
* -----------------------------------------------------------------------------
* vin above 90 converts the 16 code centres; a real value converts that one
* differential input (make tt VIN=0.31).
.param vin    = 99

.param v0  = {vin < 90 ? vin : (2   - 127.5)*lsb}
.param v1  = {vin < 90 ? vin : (19  - 127.5)*lsb}
.param v2  = {vin < 90 ? vin : (30  - 127.5)*lsb}
.param v3  = {vin < 90 ? vin : (53  - 127.5)*lsb}
.param v4  = {vin < 90 ? vin : (70  - 127.5)*lsb}
.param v5  = {vin < 90 ? vin : (87  - 127.5)*lsb}
.param v6  = {vin < 90 ? vin : (104 - 127.5)*lsb}
.param v7  = {vin < 90 ? vin : (127 - 127.5)*lsb}
.param v8  = {vin < 90 ? vin : (128 - 127.5)*lsb}
.param v9  = {vin < 90 ? vin : (151 - 127.5)*lsb}
.param v10 = {vin < 90 ? vin : (168 - 127.5)*lsb}
.param v11 = {vin < 90 ? vin : (185 - 127.5)*lsb}
.param v12 = {vin < 90 ? vin : (202 - 127.5)*lsb}
.param v13 = {vin < 90 ? vin : (225 - 127.5)*lsb}
.param v14 = {vin < 90 ? vin : (236 - 127.5)*lsb}
.param v15 = {vin < 90 ? vin : (253 - 127.5)*lsb}

* Conversion k samples at edge 2.5 + 9k periods; its successor's input is
* applied a quarter period after the fourth edge of its hold.
.param tc0  = {(2.5 + 9*0  + 4.25)*period}
.param tc1  = {(2.5 + 9*1  + 4.25)*period}
.param tc2  = {(2.5 + 9*2  + 4.25)*period}
.param tc3  = {(2.5 + 9*3  + 4.25)*period}
.param tc4  = {(2.5 + 9*4  + 4.25)*period}
.param tc5  = {(2.5 + 9*5  + 4.25)*period}
.param tc6  = {(2.5 + 9*6  + 4.25)*period}
.param tc7  = {(2.5 + 9*7  + 4.25)*period}
.param tc8  = {(2.5 + 9*8  + 4.25)*period}
.param tc9  = {(2.5 + 9*9  + 4.25)*period}
.param tc10 = {(2.5 + 9*10 + 4.25)*period}
.param tc11 = {(2.5 + 9*11 + 4.25)*period}
.param tc12 = {(2.5 + 9*12 + 4.25)*period}
.param tc13 = {(2.5 + 9*13 + 4.25)*period}
.param tc14 = {(2.5 + 9*14 + 4.25)*period}

vmode   mode    0 {vin}
rmode   mode    0 1meg

* -----------------------------------------------------------------------------
* Differential input
* -----------------------------------------------------------------------------
vinp inp_src 0 pwl(0 {vcm+v0/2}
+ {tc0}  {vcm+v0/2}  {tc0+tedge}  {vcm+v1/2}   {tc1}  {vcm+v1/2}   {tc1+tedge}  {vcm+v2/2}
+ {tc2}  {vcm+v2/2}  {tc2+tedge}  {vcm+v3/2}   {tc3}  {vcm+v3/2}   {tc3+tedge}  {vcm+v4/2}
+ {tc4}  {vcm+v4/2}  {tc4+tedge}  {vcm+v5/2}   {tc5}  {vcm+v5/2}   {tc5+tedge}  {vcm+v6/2}
+ {tc6}  {vcm+v6/2}  {tc6+tedge}  {vcm+v7/2}   {tc7}  {vcm+v7/2}   {tc7+tedge}  {vcm+v8/2}
+ {tc8}  {vcm+v8/2}  {tc8+tedge}  {vcm+v9/2}   {tc9}  {vcm+v9/2}   {tc9+tedge}  {vcm+v10/2}
+ {tc10} {vcm+v10/2} {tc10+tedge} {vcm+v11/2}  {tc11} {vcm+v11/2}  {tc11+tedge} {vcm+v12/2}
+ {tc12} {vcm+v12/2} {tc12+tedge} {vcm+v13/2}  {tc13} {vcm+v13/2}  {tc13+tedge} {vcm+v14/2}
+ {tc14} {vcm+v14/2} {tc14+tedge} {vcm+v15/2})
vinn inn_src 0 pwl(0 {vcm-v0/2}
+ {tc0}  {vcm-v0/2}  {tc0+tedge}  {vcm-v1/2}   {tc1}  {vcm-v1/2}   {tc1+tedge}  {vcm-v2/2}
+ {tc2}  {vcm-v2/2}  {tc2+tedge}  {vcm-v3/2}   {tc3}  {vcm-v3/2}   {tc3+tedge}  {vcm-v4/2}
+ {tc4}  {vcm-v4/2}  {tc4+tedge}  {vcm-v5/2}   {tc5}  {vcm-v5/2}   {tc5+tedge}  {vcm-v6/2}
+ {tc6}  {vcm-v6/2}  {tc6+tedge}  {vcm-v7/2}   {tc7}  {vcm-v7/2}   {tc7+tedge}  {vcm-v8/2}
+ {tc8}  {vcm-v8/2}  {tc8+tedge}  {vcm-v9/2}   {tc9}  {vcm-v9/2}   {tc9+tedge}  {vcm-v10/2}
+ {tc10} {vcm-v10/2} {tc10+tedge} {vcm-v11/2}  {tc11} {vcm-v11/2}  {tc11+tedge} {vcm-v12/2}
+ {tc12} {vcm-v12/2} {tc12+tedge} {vcm-v13/2}  {tc13} {vcm-v13/2}  {tc13+tedge} {vcm-v14/2}
+ {tc14} {vcm-v14/2} {tc14+tedge} {vcm-v15/2})

.control
save v(clk) v(start) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(vdig) v(xadc.xcore.xp) v(xadc.xcore.xn) v(xadc.xcore.tp) v(xadc.xcore.tn)
+ i(vdd) i(vref) i(vshift) i(vdig)

if @vtight[dc] > 0.5
  option reltol=1e-5
end

* -----------------------------------------------------------------------------
* Run length and inputs
* -----------------------------------------------------------------------------
let mode   = @vmode[dc]
let tclk   = 1/450e3
let vrefv  = @vref[dc]
let lsb    = 2*vrefv/256
compose centres values 2 19 30 53 70 87 104 127 128 151 168 185 202 225 236 253
let inputs = (centres - 127.5)*lsb
let conversions = length(inputs)

* One input is kept as a two-element vector, because ngspice takes a vector
* of one element for a scalar and refuses to index it. compose is not used
* for it either, as it reads a negative second value as a difference.
if mode < 90
  let inputs = mode*unitvec(2)
  let conversions = 1
end
let tstop = (2.5 + 9*conversions + 1.25)*tclk
tran 20n $&tstop

* -----------------------------------------------------------------------------
* Logic waveforms for the code post script
* -----------------------------------------------------------------------------
let half = v(vdig)[0]/2
echo "period $&tclk" > adc_inputs.txt
echo "threshold $&half" >> adc_inputs.txt
echo "lsb $&lsb" >> adc_inputs.txt
let k = 0
while k < conversions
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

* -----------------------------------------------------------------------------
* Power over whole conversions after the first
* -----------------------------------------------------------------------------
* Analog power counts vdd, the reference and the level shifter. The kit
* buffers that drive the switches, the comparator clock and the plate drivers
* are given apart as drive power.
let failed = 0
let tstart = -1
let tfirst = -1
meas tran tstart when v(start)=$&half rise=1
meas tran tfirst when v(clk)=$&half rise=1 td=$&tstart
if tstart < 0 | tfirst < tstart
  let failed = 1
end
let tfrom = tfirst + 9*tclk
let tto   = tfirst + 9*conversions*tclk
if conversions < 2
  let tfrom = tfirst
  let tto   = tfirst + 9*tclk
end
let idd    = 0
let iref   = 0
let ishift = 0
let idig   = 0
meas tran idd    avg i(vdd)    from=$&tfrom to=$&tto
meas tran iref   avg i(vref)   from=$&tfrom to=$&tto
meas tran ishift avg i(vshift) from=$&tfrom to=$&tto
meas tran idig   avg i(vdig)   from=$&tfrom to=$&tto
let vddv          = @vdd[dc]
let vdigv         = @vdig[dc]
let power         = -(idd*vddv + iref*vrefv + ishift*vdigv)*1e9
let comparator_nw = -idd*vddv*1e9
let reference_nw  = -iref*vrefv*1e9
let shift_nw      = -ishift*vdigv*1e9
let drive_nw      = -idig*vdigv*1e9

* -----------------------------------------------------------------------------
* Lowest top-plate and LSB node voltages after the first sample
* -----------------------------------------------------------------------------
let xpmin = 1
let xnmin = 1
let tpmin = 1
let tnmin = 1
meas tran xpmin min v(xadc.xcore.xp) from=$&tfirst to=$&tstop
meas tran xnmin min v(xadc.xcore.xn) from=$&tfirst to=$&tstop
meas tran tpmin min v(xadc.xcore.tp) from=$&tfirst to=$&tstop
meas tran tnmin min v(xadc.xcore.tn) from=$&tfirst to=$&tstop
let x_min_mv = 1000*xpmin
let t_min_mv = 1000*tpmin
if xnmin < xpmin
  let x_min_mv = 1000*xnmin
end
if tnmin < tpmin
  let t_min_mv = 1000*tnmin
end

if failed > 0
  echo "adc_dc: a measurement failed, so no figure is printed"
else
  echo "power_nw = $&power"
  echo "comparator_nw = $&comparator_nw"
  echo "reference_nw = $&reference_nw"
  echo "shift_nw = $&shift_nw"
  echo "drive_nw = $&drive_nw"
  echo "x_min_mv = $&x_min_mv"
  echo "t_min_mv = $&t_min_mv"
end
.endc
.end
