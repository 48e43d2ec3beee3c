Khusar adc_dc: whole converter on the 16 DC code centres
* =============================================================================
* adc_dc.sp  --  whole converter, DC codes, end of conversion, power
* =============================================================================
.include $ROOT/spice/sar_core.spice
.include $ROOT/spice/sar_adc.spice
.model sar_logic_cosim d_cosim simulation="$ROOT/build/cosim/sar_logic.so"

* -----------------------------------------------------------------------------
* Stimulus values
* -----------------------------------------------------------------------------
* vin above 90 converts the 16 code centres; a real value converts that one
* differential input (make tt VIN=0.31).
.param vin    = 99
.param period = {1/450k}
.param lsb    = {2*vref/256}
.param vcm    = {vref/2}
.param tedge  = 2n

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

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
vdd     vdd     0 {vdd}
vdig    vdig    0 {vdig}
vref    vref_in 0 {vref}
rrefp   vref_in vrefp 1k
vrefgnd vrefn_in 0 0
rrefn   vrefn_in vrefn 1k
vmode   mode    0 {vin}
rmode   mode    0 1meg

* -----------------------------------------------------------------------------
* Differential input through 1 kOhm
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
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* -----------------------------------------------------------------------------
* Clock, reset and start through kit buffers
* -----------------------------------------------------------------------------
vclk   clk_src   0 pulse(0 {vdig} {0.5*period} {tedge} {tedge} {0.5*period-tedge} {period})
vrst   rst_src   0 pwl(0 0 {1.2*period} 0 {1.2*period+tedge} {vdig})
vstart start_src 0 pwl(0 0 {2.1*period} 0 {2.1*period+tedge} {vdig})
xbufclk   clk_src   vss vss vdig vdig clk   sky130_fd_sc_hd__buf_2
xbufrst   rst_src   vss vss vdig vdig rst_n sky130_fd_sc_hd__buf_2
xbufstart start_src vss vss vdig vdig start sky130_fd_sc_hd__buf_2
vss vss 0 0

* -----------------------------------------------------------------------------
* Converter and output loads
* -----------------------------------------------------------------------------
xadc vinp vinn vrefp vrefn vdd vdig vss clk rst_n start d7 d6 d5 d4 d3 d2 d1 d0 eoc sar_adc
cd7 d7 0 5f
cd6 d6 0 5f
cd5 d5 0 5f
cd4 d4 0 5f
cd3 d3 0 5f
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f
ceoc eoc 0 5f

.control
save v(clk) v(start) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(vdig) v(vref_in) v(xadc.xcore.xp) v(xadc.xcore.xn) i(vdd) i(vref)

* run length
let mode = @vmode[dc]
let tclk = 1/450e3
let conversions = 16
if mode < 90
  let conversions = 1
end
let tstop = (2.5 + 9*conversions + 1.25)*tclk
tran 20n $&tstop

let half   = v(vdig)[0]/2
let vrefv  = @vref[dc]
let vddv   = @vdd[dc]
let lsb    = 2*vrefv/256
let failed = 0
compose centres values 2 19 30 53 70 87 104 127 128 151 168 185 202 225 236 253

* codes at each end of conversion
let worst = 0
let k = 0
while k < conversions
  let n = k + 1
  let teoc = -1
  meas tran teoc when v(eoc)=$&half rise=$&n
  if teoc < 0
    let failed = 1
    break
  end
  let tread = teoc + tclk/2
  let code = 0
  let weight = 128
  foreach bit d7 d6 d5 d4 d3 d2 d1 d0
    let level = -1
    meas tran level find v($bit) at=$&tread
    if level < 0
      let failed = 1
    end
    if level > half
      let code = code + weight
    end
    let weight = weight/2
  end
  if mode < 90
    let expect = floor(mode/lsb + 128)
  else
    let expect = centres[k]
  end
  let error = abs(code - expect)
  if error > worst
    let worst = error
  end
  echo "conversion $&n: code $&code, ideal $&expect"
  let k = k + 1
end

* rising clock edges from the edge that samples start to the edge that launches eoc
let tstart = -1
meas tran tstart when v(start)=$&half rise=1
if tstart < 0
  let failed = 1
end
let clocks_worst = 0
let counted = 0
let tfirst = -1
let count = -1
let k = 0
let teoc = -1
meas tran teoc when v(eoc)=$&half rise=1
let n = 0
let nmax = floor(tstop/tclk) + 2
while n < nmax
  let n = n + 1
  let te = -1
  meas tran te when v(clk)=$&half rise=$&n
  if te < 0
    break
  end
  if te > tstart
    if count < 0
      let count = 0
      let tfirst = te
    else
      if te <= teoc
        let count = count + 1
      else
        if count > clocks_worst
          let clocks_worst = count
        end
        let counted = counted + 1
        let k = k + 1
        if k >= conversions
          break
        end
        let count = 1
        let m = k + 1
        let teoc = -1
        meas tran teoc when v(eoc)=$&half rise=$&m
        if teoc < 0
          break
        end
      end
    end
  end
end
if counted < conversions
  let failed = 1
end

* supply power over whole conversions after the first
let tfrom = tfirst + 9*tclk
let tto   = tfirst + 9*conversions*tclk
if conversions < 2
  let tfrom = tfirst
  let tto   = tfirst + 9*tclk
end
let idd = 0
let iref = 0
meas tran idd  avg i(vdd)  from=$&tfrom to=$&tto
meas tran iref avg i(vref) from=$&tfrom to=$&tto
let power = -(idd*vddv + iref*vrefv)*1e9

* lowest LSB node voltage after the first sample
let xpmin = 1
let xnmin = 1
meas tran xpmin min v(xadc.xcore.xp) from=$&tfirst to=$&tstop
meas tran xnmin min v(xadc.xcore.xn) from=$&tfirst to=$&tstop
let xmin = xpmin*1000
if xnmin < xpmin
  let xmin = xnmin*1000
end

if failed > 0
  echo "adc_dc: a measurement failed, so no figure is printed"
else
  echo "code_error_lsb = $&worst"
  echo "eoc_clocks = $&clocks_worst"
  echo "power_nw = $&power"
  echo "x_min_mv = $&xmin"
end
.endc
.end
