Khusar comp_memory: comparator trip point after decisions of either sign and size
* =============================================================================
* comp_memory.sp  --  trip point against the previous decision
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and clock
* -----------------------------------------------------------------------------
* Two evaluations of half a 450 kHz period, the second after a reset of the
* same length, as between two steps of a conversion.
.param half = {1/900k}
.param edge = 2n
.param t1   = 50n
.param t2   = {t1 + 2*half}
vdd   vdd   0 {vdd}
vdig  vdig  0 {vdig}
vclk  clk0  0 pwl(0 0 {t1} 0 {t1+edge} {vdig} {t1+half} {vdig} {t1+half+edge} 0
+                 {t2} 0 {t2+edge} {vdig} {t2+half} {vdig} {t2+half+edge} 0)
xclk  clk0  0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Inputs through 1 kOhm onto the top plates
* -----------------------------------------------------------------------------
* 2.4 pF of kit MIM on each input, as the arrays load the comparator. The
* levels are set by the control section.
vinp  srcp  0 pwl(0 0.35)
vinn  srcn  0 pwl(0 0.35)
rinp  srcp  inp 1k
rinn  srcn  inn 1k
xcinp inp   0 sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2
xcinn inn   0 sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2

* -----------------------------------------------------------------------------
* Comparator, level shifter and logic flop
* -----------------------------------------------------------------------------
xcmp  inp inn clk outp outn vdd 0 comparator
xls   outp outn dec vdig 0 level_shifter
xff   0 dec 0 0 vdig vdig decq sky130_fd_sc_hd__dfxtp_1

.options reltol=1e-5

.control
save v(dec) v(xcmp.tail)

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
* Each history is the first decision's input: 40 LSB and 0.5 LSB of either
* sign. The second decision is judged at dec at the end of its evaluation,
* where the logic samples it.
let lsb       = 2*0.7/256
let cm_list   = vector(2)
let cm_list[0] = 0.35
let cm_list[1] = 0.0027
let history   = vector(4)
let history[0] = 40*lsb
let history[1] = -40*lsb
let history[2] = 0.5*lsb
let history[3] = -0.5*lsb
let trips     = vector(8)
let tails     = vector(8)
let span      = 0.02
let steps     = 14
let half      = 1/900e3
let tswitch   = 50e-9 + 1.5*half
let tswitch_end = tswitch + 2e-9
let tend      = 50e-9 + 3*half - 5e-9
let tstop     = 50e-9 + 3*half
let tclock2   = 50e-9 + 2*half
let level     = 0.5*@vdig[dc]
let settled   = 0

* -----------------------------------------------------------------------------
* Bisection for each common mode and history
* -----------------------------------------------------------------------------
let c = 0
repeat 2
  let cm = cm_list[c]
  let h = 0
  repeat 4
    let first = history[h]
    let vp0 = cm + first/2
    let vn0 = cm - first/2
    let lo = -span
    let hi = span
    let tail_seen = 0
    repeat $&steps
      let mid = (lo + hi)/2
      let vp1 = cm + mid/2
      let vn1 = cm - mid/2
      alter @vinp[pwl] = [ 0 $&vp0 $&tswitch $&vp0 $&tswitch_end $&vp1 ]
      alter @vinn[pwl] = [ 0 $&vn0 $&tswitch $&vn0 $&tswitch_end $&vn1 ]
      tran 1n $&tstop 0 5n
      let decision = -1
      let tail_v = -1
      meas tran decision find v(dec) at=$&tend
      meas tran tail_v find v(xcmp.tail) at=$&tclock2
      if decision > level
        let hi = mid
      else
        let lo = mid
      end
      if decision > -0.5
        let settled = settled + 1
      end
      let tail_seen = tail_v
      destroy all
    end
    let trips[4*c + h] = (lo + hi)/2
    let tails[4*c + h] = tail_seen
    let h = h + 1
  end
  let c = c + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let k = 0
while k < 8
  let trip_uv = 1e6*trips[k]
  let tail_mv = 1000*tails[k]
  echo "case $&k: trip $&trip_uv uV, tail at the clock $&tail_mv mV"
  let k = k + 1
end
if settled = 8*steps
  let memory_high_lsb = (vecmax(trips[0,3]) - vecmin(trips[0,3]))/lsb
  let memory_low_lsb  = (vecmax(trips[4,7]) - vecmin(trips[4,7]))/lsb
  echo "memory_high_lsb = $&memory_high_lsb"
  echo "memory_low_lsb = $&memory_low_lsb"
  let memory_lsb = max(memory_high_lsb, memory_low_lsb)
  echo "memory_lsb = $&memory_lsb"
else
  echo "comp_memory: a decision was not read, so no figure is printed"
end
.endc
.end
