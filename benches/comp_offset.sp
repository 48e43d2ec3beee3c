Khusar comparator trip point over the decisions' common modes, and decision time
* ============================================================================
* comp_offset.sp  --  comparator offset, its shift and decision time
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vdig  vdig  0 {vdig}

* Reset until 50 ns, then three evaluations of half a 450 kHz clock period,
* each followed by a reset of the same length. The search runs end with the
* first evaluation.
.param half = {1/900k}
.param edge = 2n
.param t1   = 50n
.param t2   = {t1 + 2*half}
.param t3   = {t1 + 4*half}
vclk  clk0  0 pwl(0 0 {t1} 0 {t1+edge} {vdig} {t1+half} {vdig} {t1+half+edge} 0
+                 {t2} 0 {t2+edge} {vdig} {t2+half} {vdig} {t2+half+edge} 0
+                 {t3} 0 {t3+edge} {vdig} {t3+half} {vdig} {t3+half+edge} 0)
xclk  clk0  0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Inputs through 1 kOhm
* ----------------------------------------------------------------------------
* Levels are set by the control section.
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

* wiring of dec in the converter
cwdec dec   0 18f

* The level shifter holds whatever state the operating point gives it, which
* with both inputs low can be its metastable point. Each run therefore starts
* with dec low, as after a decision for inn.
.ic v(xls.qb)=0

* ----------------------------------------------------------------------------
* Top plates
* ----------------------------------------------------------------------------
* 2.4 pF, each capacitor array as the comparator sees it. Mismatch is drawn
* in the order of the deck, so the plates come after the comparator and
* leave its draws as they are without them.
xcinp inp   0 sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2
xcinn inn   0 sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2

* Near the trip point the decision follows a differential of a few uV on
* nodes near 0.8 V, which the default relative tolerance would swamp.
.options reltol=1e-5

.control
set num_threads=1
save v(clk) v(dec) v(outp) v(outn)

* ----------------------------------------------------------------------------
* Search settings
* ----------------------------------------------------------------------------
* The common modes are those of the top plates at each of the eight
* decisions. Set-and-down switching halves the remaining common mode at
* every step, and the last decision sits at 127/128 of 0.35 V removed.
let cm_list    = vector(8)
let cm_list[0] = 0.35
let cm_list[1] = 0.175
let cm_list[2] = 0.0875
let cm_list[3] = 0.04375
let cm_list[4] = 0.021875
let cm_list[5] = 0.0109375
let cm_list[6] = 0.00546875
let cm_list[7] = 0.0027
let last_cm    = 7
let trip       = vector(8)
* The first common mode searches 40 mV either side of zero to 39 uV. The
* others search 16 mV either side of the first trip point to 62 uV, which
* is under a fortieth of the half LSB that the shift is held to.
let wide_span  = 0.04
let wide_steps = 11
let span       = 0.016
let steps      = 9
let overdrive  = 0.1*5.469e-3
let half       = 1/900e3
let t_first    = 50e-9
let t_end      = t_first + half
let t_long     = t_first + 5*half
let max_step   = 5e-9
let vdd_level  = @vdd[dc]
let vdig_level = @vdig[dc]
let out_high   = 0.9*vdd_level
let out_low    = 0.1*vdd_level
let dec_high   = 0.9*vdig_level
let dec_low    = 0.1*vdig_level
let clean      = 0
let decision   = 0
let last       = 0

let decision_ns = vector(4)
let found       = 0

* ----------------------------------------------------------------------------
* Each run stops once the decision has reached dec
* ----------------------------------------------------------------------------
* A decision for inp raises dec. One for inn leaves it low, so that run stops
* at the outputs instead, which are at the rails by then. A run that is
* still undecided ends with the first evaluation and reads dec as the logic
* would at its clock edge. After a run that ended without a stop, ngspice
* has been seen to stop the next one at its first point, so a run that
* holds fewer than three points is repeated.
let k = 0
repeat 8
  let cm = cm_list[k]
  let centre = 0
  let width  = wide_span
  let nsteps = wide_steps
  if k > 0
    let centre = trip[0]
    let width  = span
    let nsteps = steps
  end
  stop when v(dec) > $&dec_high
  stop when v(outn) > $&out_high when v(outp) < $&out_low

* ----------------------------------------------------------------------------
* Bracket ends
* ----------------------------------------------------------------------------
* Both ends must give clean, opposite decisions within the evaluation at the
* first and last common mode, or no offset is printed. The low end must
* leave dec low with the outputs decided, and the high end must raise dec.
* The common modes between are not bracketed to save runs. A comparator
* that did not decide there would end its search at a window edge, 16 mV
* from the first trip point, and fail the shift.
  if k = 0 | k = last_cm
    let vp = cm + (centre - width)/2
    let vn = cm - (centre - width)/2
    alter @vinp[pwl] = [ 0 $&vp ]
    alter @vinn[pwl] = [ 0 $&vn ]
    tran 1n $&t_end 0 $&max_step
    if length(time) < 3
      destroy all
      tran 1n $&t_end 0 $&max_step
    end
    let last = length(v(dec)) - 1
    if v(dec)[last] < dec_low and v(outn)[last] - v(outp)[last] > 0.5*vdd_level
      let clean = clean + 1
    end
    destroy all

    let vp = cm + (centre + width)/2
    let vn = cm - (centre + width)/2
    alter @vinp[pwl] = [ 0 $&vp ]
    alter @vinn[pwl] = [ 0 $&vn ]
    tran 1n $&t_end 0 $&max_step
    if length(time) < 3
      destroy all
      tran 1n $&t_end 0 $&max_step
    end
    if v(dec)[length(v(dec))-1] > dec_high
      let clean = clean + 1
    end
    destroy all
  end

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------
* The decision is dec at the end of the run, high for inp. An input too
* close to the trip point to resolve within the evaluation leaves dec low,
* as the logic would read it, but at the slow corner that window is far
* below the 20 uV resolution of the search.
  let lo = centre - width
  let hi = centre + width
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
    let decision = v(dec)[length(v(dec))-1]
    if decision > 0.5*vdig_level
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let trip[k] = (lo + hi)/2
  delete all

* ----------------------------------------------------------------------------
* Decision time at dec, first and last common mode
* ----------------------------------------------------------------------------
* The level shifter holds the last decision through the reset, so each timed
* evaluation follows one of the opposite sign: the low bracket end, then the
* trip point plus 0.1 LSB (dec rises), then minus 0.1 LSB (dec falls). Both
* states are checked at the clock edge. Each reading starts at a value that
* fails its check, since a failed meas keeps its old value.
  if k = 0 | k = last_cm
    let timed = 0
    if k > 0
      let timed = 1
    end
    let t_step1 = t_first + 1.5*half
    let t_step2 = t_first + 3.5*half
    let vp0 = cm + (centre - width)/2
    let vn0 = cm - (centre - width)/2
    let vp1 = cm + (trip[k] + overdrive)/2
    let vn1 = cm - (trip[k] + overdrive)/2
    let vp2 = cm + (trip[k] - overdrive)/2
    let vn2 = cm - (trip[k] - overdrive)/2
    let t_step1_end = t_step1 + 2e-9
    let t_step2_end = t_step2 + 2e-9
    alter @vinp[pwl] = [ 0 $&vp0 $&t_step1 $&vp0 $&t_step1_end $&vp1 $&t_step2 $&vp1 $&t_step2_end $&vp2 ]
    alter @vinn[pwl] = [ 0 $&vn0 $&t_step1 $&vn0 $&t_step1_end $&vn1 $&t_step2 $&vn1 $&t_step2_end $&vn2 ]
    tran 1n $&t_long 0 $&max_step
    if length(time) < 3
      destroy all
      tran 1n $&t_long 0 $&max_step
    end

    let level     = 0.5*vdig_level
    let t_clock2  = -1
    let t_clock3  = -1
    let dec2      = 10
    let dec3      = -1
    let t_rise    = -1
    let t_fall    = -1
    meas tran t_clock2 when v(clk)=$&level rise=2
    meas tran t_clock3 when v(clk)=$&level rise=3
    if t_clock2 > 0
      meas tran dec2 find v(dec) at=$&t_clock2
      meas tran t_rise when v(dec)=$&level rise=1 td=$&t_clock2
    end
    if t_clock3 > 0
      meas tran dec3 find v(dec) at=$&t_clock3
      meas tran t_fall when v(dec)=$&level fall=1 td=$&t_clock3
    end
    if dec2 < 0.1*vdig_level and t_rise > t_clock2 and t_rise < t_clock2 + half
      let decision_ns[2*timed] = (t_rise - t_clock2)*1e9
      let found = found + 1
    end
    if dec3 > 0.9*vdig_level and t_fall > t_clock3 and t_fall < t_clock3 + half
      let decision_ns[2*timed+1] = (t_fall - t_clock3)*1e9
      let found = found + 1
    end
    destroy all
  end

  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The shift is the trip point at each later decision's common mode less the
* one at 0.35 V, the worst of them with its sign.
if clean = 4
  let offset_mv     = trip[0]*1000
  let offset_low_mv = trip[last_cm]*1000
  let shift_mv      = 0
  let k = 1
  repeat 7
    let difference = (trip[k] - trip[0])*1000
    if abs(difference) > abs(shift_mv)
      let shift_mv = difference
    end
    let k = k + 1
  end
  let shift_pass = 0
  if abs(shift_mv) < 2.734
    let shift_pass = 1
  end
  let offset_cm0_mv = trip[0]*1000
  let offset_cm1_mv = trip[1]*1000
  let offset_cm2_mv = trip[2]*1000
  let offset_cm3_mv = trip[3]*1000
  let offset_cm4_mv = trip[4]*1000
  let offset_cm5_mv = trip[5]*1000
  let offset_cm6_mv = trip[6]*1000
  let offset_cm7_mv = trip[7]*1000
  echo offset_cm0_mv = $&offset_cm0_mv
  echo offset_cm1_mv = $&offset_cm1_mv
  echo offset_cm2_mv = $&offset_cm2_mv
  echo offset_cm3_mv = $&offset_cm3_mv
  echo offset_cm4_mv = $&offset_cm4_mv
  echo offset_cm5_mv = $&offset_cm5_mv
  echo offset_cm6_mv = $&offset_cm6_mv
  echo offset_cm7_mv = $&offset_cm7_mv
  echo offset_mv = $&offset_mv
  echo offset_low_mv = $&offset_low_mv
  echo shift_mv = $&shift_mv
  echo shift_pass = $&shift_pass
else
  echo comp_offset: a bracket end gave no clean decision and no offset is printed
end

if clean = 4 and found = 4
  let decision_p_ns     = decision_ns[0]
  let decision_n_ns     = decision_ns[1]
  let decision_p_low_ns = decision_ns[2]
  let decision_n_low_ns = decision_ns[3]
  let decision_worst_ns = vecmax(decision_ns)
  echo decision_p_ns = $&decision_p_ns
  echo decision_n_ns = $&decision_n_ns
  echo decision_p_low_ns = $&decision_p_low_ns
  echo decision_n_low_ns = $&decision_n_low_ns
  echo decision_ns = $&decision_worst_ns
else
  echo comp_offset: a timed decision did not reach dec within the evaluation and no decision time is printed
end
.endc

.end
