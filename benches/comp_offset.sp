* comp_offset: comparator trip point at input common modes of 0.35 V and near 0 V
* ============================================================================
* comp_offset.sp  --  comparator offset and its shift with common mode
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vdig  vdig  0 {vdig}

* one evaluation: reset until 50 ns, then clk high through a kit buffer
vclk  clk0  0 pwl(0 0 50n 0 52n {vdig})
xclk  clk0  0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Inputs through 1 kOhm, set by the search
* ----------------------------------------------------------------------------
vinp  srcp  0 0.35
vinn  srcn  0 0.35
rinp  srcp  inp 1k
rinn  srcn  inn 1k

* ----------------------------------------------------------------------------
* Comparator, loaded by the level shifter and a logic flop
* ----------------------------------------------------------------------------
xcmp  inp inn clk outp outn vdd 0 comparator
xls   outp outn dec vdig 0 level_shifter
xff   0 dec 0 0 vdig vdig decq sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(outp) v(outn) v(xcmp.xa) v(xcmp.xb)

* ----------------------------------------------------------------------------
* Search settings
* ----------------------------------------------------------------------------
* The two common modes are the top plates at the start of a conversion and
* after the last bit (127/128 of the 0.35 V common mode removed).
let cm_list    = vector(2)
let cm_list[0] = 0.35
let cm_list[1] = 0.0027
let trip       = vector(2)
let span       = 0.08
let steps      = 12
* evaluation lasts half a clock period (1.11 us) as in the converter
let t_end      = 1.16e-6
let vdd_level  = @vdd[dc]
let clean      = 0
let decision   = 0

* ----------------------------------------------------------------------------
* Bisection at each common mode
* ----------------------------------------------------------------------------
* Both bracket ends must give clean, opposite decisions at the outputs at
* both common modes (four in all), or no figure is printed. Inside the search
* the decision is the sign of xa - xb at the end of the window, because an
* input within a few hundred uV of the trip point has not resolved by then
* at slow, and with both outputs still near 0 V their difference would
* follow the output inverters' own mismatch. Each reading is taken before
* the analysis is destroyed.
let k = 0
repeat 2
  let cm = cm_list[k]

  let vp = cm - span/2
  let vn = cm + span/2
  alter vinp dc = vp
  alter vinn dc = vn
  tran 0.1n $&t_end 0 0.5n
  if v(outn)[length(v(outn))-1] - v(outp)[length(v(outp))-1] > 0.5*vdd_level
    let clean = clean + 1
  end
  destroy all

  let vp = cm + span/2
  let vn = cm - span/2
  alter vinp dc = vp
  alter vinn dc = vn
  tran 0.1n $&t_end 0 0.5n
  if v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1] > 0.5*vdd_level
    let clean = clean + 1
  end
  destroy all

  let lo = -span
  let hi = span
  repeat $&steps
    let mid = (lo + hi)/2
    let vp = cm + mid/2
    let vn = cm - mid/2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 0.1n $&t_end 0 0.5n
    let decision = v(xcmp.xa)[length(v(xcmp.xa))-1] - v(xcmp.xb)[length(v(xcmp.xb))-1]
    if decision > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let trip[k] = (lo + hi)/2
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if clean = 4
  let offset_mv     = trip[0]*1000
  let offset_low_mv = trip[1]*1000
  let shift_mv      = offset_low_mv - offset_mv
  let shift_pass    = 0
  if abs(shift_mv) < 2.734
    let shift_pass = 1
  end
  echo offset_mv = $&offset_mv
  echo offset_low_mv = $&offset_low_mv
  echo shift_mv = $&shift_mv
  echo shift_pass = $&shift_pass
else
  echo comp_offset: a bracket end gave no clean decision, so no figure is printed
end
.endc

.end
