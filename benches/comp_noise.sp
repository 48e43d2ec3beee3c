* comp_noise: comparator input-referred noise, an estimate from .noise
* ============================================================================
* comp_noise.sp  --  comparator noise at mid-integration, from .noise
* ============================================================================
* ngspice has no periodic noise analysis, so the figure is an estimate. The
* amplifier is linearised at its mid-integration point: tail on, da and db
* held at the level that they pass half way through the integration time T,
* which a transient of the evaluating comparator gives at the same common
* mode. The input-referred density is weighted by sinc^2(pi f T) and
* integrated from 10 Hz, which gives density/(2T) for white noise and also
* counts flicker noise. Latch noise after the integration is not included.

* KLU breaks .noise
.option sparse

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vdig  vdig  0 {vdig}

* reset until 50 ns, then evaluation through a kit buffer
vclk  clk0  0 pwl(0 0 50n 0 52n {vdig})
xclk  clk0  0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Inputs through 1 kOhm
* ----------------------------------------------------------------------------
vinp  srcp  0 0.35 ac 1
vinn  srcn  0 0.35
rinp  srcp  inp 1k
rinn  srcn  inn 1k

* ----------------------------------------------------------------------------
* Comparator, loaded by the level shifter and a logic flop
* ----------------------------------------------------------------------------
xcmp  inp inn clk outp outn vdd 0 comparator
xls   outp outn dec vdig 0 level_shifter
xff   0 dec 0 0 vdig vdig decq sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Mid-integration hold of da and db
* ----------------------------------------------------------------------------
* Noiseless resistors, open (1 TOhm) in the transient and closed for .noise.
* The clock source gets a DC value of vdig for .noise only, because a DC value
* also sets the operating point that starts the transient.
* The current through each hold source is the integrating current, and the
* two current-controlled sources turn it into a voltage for .noise.
vhda  hda   0 0
vhdb  hdb   0 0
rhda  xcmp.da hda 1e12 noisy=0
rhdb  xcmp.db hdb 1e12 noisy=0
hida  ida   0 vhda 1
hidb  idb   0 vhdb 1

.control
set num_threads=1

let cm_list    = vector(2)
let cm_list[0] = 0.35
let cm_list[1] = 0.0027
let noise_mv   = vector(2)
let t_int      = vector(2)
let vdd_level  = @vdd[dc]
let vdig_level = @vdig[dc]
let found      = 0
let v_mid      = 0
let t_mid      = 0

let k = 0
repeat 2
  let cm = cm_list[k]
  alter vinp dc = cm
  alter vinn dc = cm
  alter rhda 1e12
  alter rhdb 1e12

* ----------------------------------------------------------------------------
* Integration time from the evaluating comparator
* ----------------------------------------------------------------------------
* T runs from the tail switching on (clkb at vdd/2) until the latch nodes
* start to discharge (the lower of xa and xb 10 % below vdd), with no
* differential input. Under mismatch either side can fall.
* A failed meas keeps its old value, so each reading starts at -1 and a
* common mode counts only when all three readings were taken afresh. The
* results are set before the transient, so that destroy all keeps them.
  let t_start    = -1
  let t_stop     = -1
  tran 0.1n 1.2u 0 0.5n
  let level_on   = 0.5*vdd_level
  let level_trip = 0.9*vdd_level
  let tm_on      = -1
  let tm_trip    = -1
  let vm_da      = -1
  meas tran tm_on   when v(xcmp.clkb)=level_on fall=1
  let latch_low = (v(xcmp.xa) + v(xcmp.xb) - abs(v(xcmp.xa) - v(xcmp.xb)))/2
  meas tran tm_trip when latch_low=level_trip fall=1
  if tm_on > 0
    if tm_trip > tm_on
      let t_start = tm_on
      let t_stop  = tm_trip
      let t_mid   = (t_start + t_stop)/2
      meas tran vm_da find v(xcmp.da) at=t_mid
      if vm_da > 0
        let found = found + 1
      end
    end
  end
  let v_mid = vm_da
  destroy all
  let t_int[k] = t_stop - t_start

* ----------------------------------------------------------------------------
* .noise at the mid-integration point
* ----------------------------------------------------------------------------
  alter vhda dc = v_mid
  alter vhdb dc = v_mid
  alter rhda 1e-3
  alter rhdb 1e-3
  alter vclk dc = vdig_level
  noise v(ida,idb) vinp dec 50 10 100g
  setplot noise1
  let f       = frequency
  let x       = pi*f*t_int[k]
  let density = inoise_spectrum^2 * (sin(x)/x)^2
  let n       = length(f)
  let total   = 0
  let i       = 1
  while i < n
    let total = total + 0.5*(density[i] + density[i-1])*(f[i] - f[i-1])
    let i = i + 1
  end
  let noise_mv[k] = sqrt(total)*1000
  destroy all
  alter vclk dc = 0
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if found = 2
  let noise_cm_high_mv = noise_mv[0]
  let noise_cm_low_mv  = noise_mv[1]
  let t_cm_high_ns     = t_int[0]*1e9
  let t_cm_low_ns      = t_int[1]*1e9
  let noise_lsb        = vecmax(noise_mv)/5.469
  echo comp_noise: estimate from .noise at mid-integration, not a periodic noise analysis
  echo t_cm_high_ns = $&t_cm_high_ns
  echo t_cm_low_ns = $&t_cm_low_ns
  echo noise_cm_high_mv = $&noise_cm_high_mv
  echo noise_cm_low_mv = $&noise_cm_low_mv
  echo noise_lsb = $&noise_lsb
else
  echo comp_noise: the integration time was not found, so no figure is printed
end
.endc

.end
