Khusar level shifter delay and hold
* =============================================================================
* shifter_delay.sp  --  comparator output to y, and hold in reset
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd      vdd      0  {vdd}
vdig     vdig     0  {vdig}

* -----------------------------------------------------------------------------
* Comparator outputs through 10 kOhm
* -----------------------------------------------------------------------------
* Each phase is half a 450 kHz clock period. ab rises first to set y low, so
* that every timed edge is a real change of state. Then a rises, both reset,
* ab rises, both reset.
.param half = {1/900k}
.param edge = 1n
.param t1   = 20n
.param t2   = {t1 + 2*half}
.param t3   = {t1 + 4*half}
vasrc    asrc     0  pwl(0 0  {t2} 0  {t2+edge} {vdd}  {t2+half} {vdd}  {t2+half+edge} 0)
vabsrc   absrc    0  pwl(0 0  {t1} 0  {t1+edge} {vdd}  {t1+half} {vdd}  {t1+half+edge} 0
+                           {t3} 0  {t3+edge} {vdd}  {t3+half} {vdd}  {t3+half+edge} 0)
ra       asrc     a   10k
rab      absrc    ab  10k

* -----------------------------------------------------------------------------
* Level shifter, loaded by the logic flop and the wiring of dec
* -----------------------------------------------------------------------------
xls      a ab y vdig 0  level_shifter
xff      0 y 0 0 vdig vdig q  sky130_fd_sc_hd__dfxtp_1
cwy      y        0  18f

.control
set num_threads=1
save v(a) v(ab) v(y)
tran 0.1n 6.7u 0 2n

* -----------------------------------------------------------------------------
* Edges
* -----------------------------------------------------------------------------
* Every reading starts at a value that fails its check, since a failed meas
* keeps its old value.
let vdd_level  = @vdd[dc]
let vdig_level = @vdig[dc]
let in_half    = vdd_level/2
let out_half   = vdig_level/2
let t_a_rise   = -1
let t_a_fall   = -1
let t_ab_rise  = -1
let t_ab_fall  = -1
let t_y_rise   = -1
let t_y_fall   = -1
let y_high_min = -1
let y_low_max  = 10
meas tran t_a_rise  when v(a)=$&in_half rise=1
meas tran t_a_fall  when v(a)=$&in_half fall=1
meas tran t_ab_rise when v(ab)=$&in_half rise=2
meas tran t_ab_fall when v(ab)=$&in_half fall=2
if t_a_rise < 0 | t_a_fall < t_a_rise | t_ab_rise < t_a_fall | t_ab_fall < t_ab_rise
  echo shifter_delay: an input edge was not found and nothing is printed
  quit 1
end
meas tran t_y_rise when v(y)=$&out_half rise=1 td=$&t_a_rise
meas tran t_y_fall when v(y)=$&out_half fall=1 td=$&t_ab_rise

* -----------------------------------------------------------------------------
* Hold through both resets
* -----------------------------------------------------------------------------
let t_end = 6.7e-6
meas tran y_high_min min v(y) from=$&t_a_fall to=$&t_ab_rise
meas tran y_low_max  max v(y) from=$&t_ab_fall to=$&t_end
if y_high_min < 0 | y_low_max > vdig_level
  echo shifter_delay: a hold reading failed and nothing is printed
  quit 1
end
let held = 0
if y_high_min >= 0.9*vdig_level & y_low_max <= 0.1*vdig_level
  let held = 1
end
echo "held = $&held"

* -----------------------------------------------------------------------------
* Delay, only when both states were held
* -----------------------------------------------------------------------------
let rise_ns = (t_y_rise - t_a_rise)*1e9
let fall_ns = (t_y_fall - t_ab_rise)*1e9
if held = 1 & t_y_rise > t_a_rise & t_y_rise < t_a_fall & t_y_fall > t_ab_rise & t_y_fall < t_ab_fall
  let delay_ns = rise_ns
  if fall_ns > rise_ns
    let delay_ns = fall_ns
  end
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "delay_ns = $&delay_ns"
else
  echo shifter_delay: y did not switch or hold within its phases and no delay is printed
end
quit 0
.endc
.end
