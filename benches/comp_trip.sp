Khusar comparator trip point of the nominal comparator at both ends of the common-mode range
* ============================================================================
* comp_trip.sp  --  systematic trip point at 0.35 V and near 0 V
* ============================================================================
.include $ROOT/spice/level_shifter.spice

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vdig  vdig  0 {vdig}

* reset until 50 ns, then one evaluation of half a 450 kHz clock period
.param half = {1/900k}
.param edge = 2n
.param t1   = 50n
vclk  clk0  0 pwl(0 0 {t1} 0 {t1+edge} {vdig} {t1+half} {vdig} {t1+half+edge} 0)
xclk  clk0  0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Inputs through 1 kOhm
* ----------------------------------------------------------------------------
vinp  srcp  0 pwl(0 0.35)
vinn  srcn  0 pwl(0 0.35)
rinp  srcp  inp 1k
rinn  srcn  inn 1k

* ----------------------------------------------------------------------------
* Comparator, loaded by the level shifter and a logic flop
* ----------------------------------------------------------------------------
xcmp  inp inn clk outp outn vdd 0 comparator
xls   outp outn dec vdig 0 level_shifter
xff   0 dec 0 0 vdig vdig decq sky130_fd_sc_hd__dfxtp_1
cwdec dec   0 18f

* The level shifter can start at its metastable point with both inputs low,
* so each run starts with dec low.
.ic v(xls.qb)=0

* 2.4 pF top plates
xcinp inp   0 sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2
xcinn inn   0 sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2

* The decision follows a differential of a few uV near the trip point.
.options reltol=1e-5

.control
set num_threads=1
save v(dec) v(outp) v(outn)

* ----------------------------------------------------------------------------
* Search settings
* ----------------------------------------------------------------------------
* 20 mV either side of zero in 11 steps, about 20 uV resolution
let cm_list    = vector(2)
let cm_list[0] = 0.35
let cm_list[1] = 0.0027
let trip       = vector(2)
let width      = 0.02
let nsteps     = 11
let t_end      = 50e-9 + 1/900e3
let max_step   = 5e-9
let vdd_level  = @vdd[dc]
let vdig_level = @vdig[dc]
let dec_high   = 0.9*vdig_level
let out_high   = 0.9*vdd_level
let out_low    = 0.1*vdd_level
let clean      = 0
let last       = 0

* A run stops once dec is high, or once the outputs have decided for inn.
* A run that held fewer than three points is repeated.
let k = 0
repeat 2
  let cm = cm_list[k]
  stop when v(dec) > $&dec_high
  stop when v(outn) > $&out_high when v(outp) < $&out_low

* ----------------------------------------------------------------------------
* Bracket ends
* ----------------------------------------------------------------------------
* The low end must leave dec low with the outputs decided for inn, and the
* high end must raise dec, or no trip point is printed.
  let vp = cm - width/2
  let vn = cm + width/2
  alter @vinp[pwl] = [ 0 $&vp ]
  alter @vinn[pwl] = [ 0 $&vn ]
  tran 1n $&t_end 0 $&max_step
  if length(time) < 3
    destroy all
    tran 1n $&t_end 0 $&max_step
  end
  let last = length(v(dec)) - 1
  if v(dec)[last] < 0.1*vdig_level and v(outn)[last] - v(outp)[last] > 0.5*vdd_level
    let clean = clean + 1
  end
  destroy all

  let vp = cm + width/2
  let vn = cm - width/2
  alter @vinp[pwl] = [ 0 $&vp ]
  alter @vinn[pwl] = [ 0 $&vn ]
  tran 1n $&t_end 0 $&max_step
  if length(time) < 3
    destroy all
    tran 1n $&t_end 0 $&max_step
  end
  if v(dec)[length(v(dec))-1] > 0.9*vdig_level
    let clean = clean + 1
  end
  destroy all

* ----------------------------------------------------------------------------
* Bisection on dec at the end of the evaluation
* ----------------------------------------------------------------------------
  let lo = -width
  let hi = width
  let step = 0
  while step < nsteps
    let step = step + 1
    let mid = (lo + hi)/2
    let vp = cm + mid/2
    let vn = cm - mid/2
    alter @vinp[pwl] = [ 0 $&vp ]
    alter @vinn[pwl] = [ 0 $&vn ]
    tran 1n $&t_end 0 $&max_step
    if length(time) < 3
      destroy all
      tran 1n $&t_end 0 $&max_step
    end
    if v(dec)[length(v(dec))-1] > 0.5*vdig_level
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let trip[k] = (lo + hi)/2
  delete all
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if clean = 4
  let trip_high_mv = trip[0]*1000
  let trip_low_mv  = trip[1]*1000
  let systematic_offset_mv = vecmax(abs(trip))*1000
  echo trip_high_mv = $&trip_high_mv
  echo trip_low_mv = $&trip_low_mv
  echo systematic_offset_mv = $&systematic_offset_mv
else
  echo comp_trip: a bracket end gave no clean decision and no trip point is printed
end
.endc

.end
