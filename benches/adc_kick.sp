Khusar adc_kick: top-plate error left by the comparator over four conversions
* =============================================================================
* adc_kick.sp  --  comparator kickback and reset state inside the converter
* =============================================================================
.include $ROOT/benches/adc_fixture.spice

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* Code centres 104, 127, 128 and 151, converted in adc_dc's conversions 7 to
* 10, one after the other.
vinp inp_src 0 pwl(0 {vcm+(104-127.5)*lsb/2}
+ {(2.5+9*0+4.25)*period} {vcm+(104-127.5)*lsb/2} {(2.5+9*0+4.25)*period+tedge} {vcm+(127-127.5)*lsb/2}
+ {(2.5+9*1+4.25)*period} {vcm+(127-127.5)*lsb/2} {(2.5+9*1+4.25)*period+tedge} {vcm+(128-127.5)*lsb/2}
+ {(2.5+9*2+4.25)*period} {vcm+(128-127.5)*lsb/2} {(2.5+9*2+4.25)*period+tedge} {vcm+(151-127.5)*lsb/2})
vinn inn_src 0 pwl(0 {vcm-(104-127.5)*lsb/2}
+ {(2.5+9*0+4.25)*period} {vcm-(104-127.5)*lsb/2} {(2.5+9*0+4.25)*period+tedge} {vcm-(127-127.5)*lsb/2}
+ {(2.5+9*1+4.25)*period} {vcm-(127-127.5)*lsb/2} {(2.5+9*1+4.25)*period+tedge} {vcm-(128-127.5)*lsb/2}
+ {(2.5+9*2+4.25)*period} {vcm-(128-127.5)*lsb/2} {(2.5+9*2+4.25)*period+tedge} {vcm-(151-127.5)*lsb/2})

* -----------------------------------------------------------------------------
* Reference run: comparator held in reset
* -----------------------------------------------------------------------------
* The second run ties the comparator clock low and drives dec with the ideal
* decisions, so the plates follow the same sequence while the comparator never
* evaluates. The switches reach the converter's inner nets by name and are off
* in the first run.
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vforce  force  0 0
sclk    xadc.cmp_clk 0        force 0 force_switch
sdec    xadc.dec     dec_src  force 0 force_switch
vdec    dec_src      0        pwl(0 0)

.control
save v(clk) v(start) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(vdig) v(xadc.xcore.tp) v(xadc.xcore.tn) v(xadc.cmp_clk) v(xadc.dec)
+ v(xadc.xcore.xcomparator.tail) v(xadc.xcore.xcomparator.xa)
+ v(xadc.xcore.xcomparator.xb) v(xadc.xcore.xcomparator.da)
+ v(xadc.xcore.xcomparator.db) v(xadc.xcore.outp) v(xadc.xcore.outn)

if @vtight[dc] > 0.5
  option reltol=1e-5
end

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
let tclk   = 1/450e3
let vrefv  = @vref[dc]
let lsb    = 2*vrefv/256
compose codes values 104 127 128 151
let inputs = (codes - 127.5)*lsb
let conversions = 4
let steps = 8*conversions
let tstop = (2.5 + 9*conversions + 1.25)*tclk

* tp - tn is read 20 ns before each comparator clock edge, long after the
* plates of the previous step have settled
let tread  = vector(steps)
let bits   = vector(steps)
let k = 0
while k < conversions
  let n = 1
  let code = codes[k]
  while n <= 8
    let i = 8*k + n - 1
    let tread[i] = (3 + 9*k + n)*tclk - 20e-9
    let weight = 2^(8 - n)
    let bits[i] = floor(code/weight)
    let code = code - bits[i]*weight
    let n = n + 1
  end
  let k = k + 1
end

let diff_run  = vector(steps)
let diff_ref  = vector(steps)
let tail_at   = vector(steps)
let latch_at  = vector(steps)
let drain_at  = vector(steps)
let out_at    = vector(steps)
let eval_kick = vector(steps)

* -----------------------------------------------------------------------------
* Converter run
* -----------------------------------------------------------------------------
tran 20n $&tstop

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

let i = 0
while i < steps
  let tat = tread[i]
  let late = tat + 0.5*tclk - 30e-9
  let tp = 0
  let tn = 0
  let tpl = 0
  let tnl = 0
  let tail_v = 0
  let xa = 0
  let xb = 0
  let da = 0
  let db = 0
  let outp_v = 0
  let outn_v = 0
  meas tran tp  find v(xadc.xcore.tp) at=$&tat
  meas tran tn  find v(xadc.xcore.tn) at=$&tat
  meas tran tpl find v(xadc.xcore.tp) at=$&late
  meas tran tnl find v(xadc.xcore.tn) at=$&late
  meas tran tail_v find v(xadc.xcore.xcomparator.tail) at=$&tat
  meas tran xa  find v(xadc.xcore.xcomparator.xa) at=$&tat
  meas tran xb  find v(xadc.xcore.xcomparator.xb) at=$&tat
  meas tran da  find v(xadc.xcore.xcomparator.da) at=$&tat
  meas tran db  find v(xadc.xcore.xcomparator.db) at=$&tat
  meas tran outp_v find v(xadc.xcore.outp) at=$&tat
  meas tran outn_v find v(xadc.xcore.outn) at=$&tat
  let diff_run[i]  = tp - tn
  let eval_kick[i] = abs((tpl - tnl) - (tp - tn))
  let tail_at[i]   = tail_v
  let latch_at[i]  = abs(xa - xb)
  let drain_at[i]  = abs(da - db)
  let out_at[i]    = abs(outp_v - outn_v)
  let i = i + 1
end
destroy all

* -----------------------------------------------------------------------------
* Reference run
* -----------------------------------------------------------------------------
* dec takes each ideal decision a quarter period into its evaluation.
let vdigv = @vdig[dc]
let points = vector(4*steps + 2)
let points[0] = 0
let points[1] = 0
let i = 0
while i < steps
  let k = floor(i/8)
  let n = i - 8*k + 1
  let tswitch = (3 + 9*k + n + 0.25)*tclk
  let points[4*i + 2] = tswitch
  let points[4*i + 4] = tswitch + 2e-9
  let points[4*i + 5] = vdigv*bits[i]
  if i > 0
    let points[4*i + 3] = vdigv*bits[i - 1]
  else
    let points[4*i + 3] = 0
  end
  let i = i + 1
end
reset
alter @vdec[pwl] = points
alter vforce dc = 1
tran 20n $&tstop
let smp_check = 0
meas tran smp_check max v(xadc.cmp_clk)
echo "reference run: cmp_clk peak $&smp_check V"
wrdata ref_plates.txt v(xadc.xcore.tp) v(xadc.xcore.tn) v(xadc.dec) v(eoc)

let i = 0
while i < steps
  let tat = tread[i]
  let tp = 0
  let tn = 0
  meas tran tp find v(xadc.xcore.tp) at=$&tat
  meas tran tn find v(xadc.xcore.tn) at=$&tat
  let diff_ref[i] = tp - tn
  let i = i + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let left_lsb       = vecmax(abs(diff_run - diff_ref))/lsb
let eval_kick_lsb  = vecmax(eval_kick)/lsb
let tail_spread_mv = 1000*(vecmax(tail_at) - vecmin(tail_at))
let latch_diff_mv  = 1000*vecmax(latch_at)
let drain_diff_mv  = 1000*vecmax(drain_at)
let out_diff_mv    = 1000*vecmax(out_at)
let i = 0
while i < steps
  let step_left = (diff_run[i] - diff_ref[i])/lsb
  let run_lsb = diff_run[i]/lsb
  let tail_mv = 1000*tail_at[i]
  echo "step $&i: run $&run_lsb LSB, left $&step_left LSB, tail $&tail_mv mV"
  let i = i + 1
end
echo "left_lsb = $&left_lsb"
echo "eval_kick_lsb = $&eval_kick_lsb"
echo "tail_spread_mv = $&tail_spread_mv"
echo "latch_diff_mv = $&latch_diff_mv"
echo "drain_diff_mv = $&drain_diff_mv"
echo "out_diff_mv = $&out_diff_mv"
.endc
.end
