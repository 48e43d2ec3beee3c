Khusar hold droop of the top plates and LSB nodes over one conversion
* =============================================================================
* hold_droop.sp  --  top-plate droop through the off switches
* =============================================================================

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* Sampling lasts one clock period. Plates fall at the clock edges of a real
* conversion, the first one period after the hold begins, and the hold lasts
* eight periods (17.8 us).
.param period = {1/450k}
.param edge   = 0.5n
.param track  = 0.1u
.param hold   = {track + period}
.param finish = {hold + 8*period}
.param gap    = 0.1u
.param lsb    = {2*vref/256}
.param vcm    = {vref/2}

* -----------------------------------------------------------------------------
* One side: input, switch, drivers and array
* -----------------------------------------------------------------------------
.subckt hold_side vinsrc smpin p6 p5 p4 p3 p2 p1 p0 tswitch t x vrefp vrefn vdig
rin    vinsrc vin  1k
xbsmp  smpin  0 0 vdig vdig smp   sky130_fd_sc_hd__buf_2
xb6    p6     0 0 vdig vdig a6    sky130_fd_sc_hd__buf_2
xb5    p5     0 0 vdig vdig a5    sky130_fd_sc_hd__buf_2
xb4    p4     0 0 vdig vdig a4    sky130_fd_sc_hd__buf_2
xb3    p3     0 0 vdig vdig a3    sky130_fd_sc_hd__buf_2
xb2    p2     0 0 vdig vdig a2    sky130_fd_sc_hd__buf_2
xb1    p1     0 0 vdig vdig a1    sky130_fd_sc_hd__buf_2
xb0    p0     0 0 vdig vdig a0    sky130_fd_sc_hd__buf_2
xswitch vin tswitch x vrefp smp 0             sample_switch
xd6    a6  b6 vrefp vrefn 0                   dac_driver
xd5    a5  b5 vrefp vrefn 0                   dac_driver
xd4    a4  b4 vrefp vrefn 0                   dac_driver
xd3    a3  b3 vrefp vrefn 0                   dac_driver
xd2    a2  b2 vrefp vrefn 0                   dac_driver
xd1    a1  b1 vrefp vrefn 0                   dac_driver
xd0    a0  b0 vrefp vrefn 0                   dac_driver
xarray t x b6 b5 b4 b3 b2 b1 b0 0             dac_array
.ends hold_side

* -----------------------------------------------------------------------------
* Both sides of one conversion with their comparator
* -----------------------------------------------------------------------------
* The comparator is held in reset, as between decisions, and loaded by the
* level shifter and a logic buffer.
.subckt hold_pair tp tn vrefsrc vrefp vrefn clkin vdd vdig
rrefp  vrefsrc vrefp 1k
rrefn  vrefn   0     1k
xbclk  clkin 0 0 vdig vdig clk    sky130_fd_sc_hd__buf_2
xcomp  tp tn clk outp outn vdd 0              comparator
xshift outp outn dec vdig 0                   level_shifter
xbdec  dec   0 0 vdig vdig decbuf sky130_fd_sc_hd__buf_2
.ends hold_pair

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
vdd      vdd      0  {vdd}
vdig     vdig     0  {vdig}
vrefsrc  vrefsrc  0  {vref}

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
* After the hold every fallen plate is restored while both switches stay
* off. The network is then back in its state at the start of the hold, so
* the change of t from then to now is the charge lost through leakage alone,
* whatever the nonlinear capacitances, the undershoots and the steps did in
* between.
vsmp   smpin  0  pwl(0 0  {track} 0  {track+edge} {vdig}  {hold} {vdig}  {hold+edge} 0)
vf6    f6     0  pwl(0 0  {hold+1*period} 0  {hold+1*period+edge} {vdig}  {finish+6*gap} {vdig}  {finish+6*gap+edge} 0)
vf5    f5     0  pwl(0 0  {hold+2*period} 0  {hold+2*period+edge} {vdig}  {finish+5*gap} {vdig}  {finish+5*gap+edge} 0)
vf4    f4     0  pwl(0 0  {hold+3*period} 0  {hold+3*period+edge} {vdig}  {finish+4*gap} {vdig}  {finish+4*gap+edge} 0)
vf3    f3     0  pwl(0 0  {hold+4*period} 0  {hold+4*period+edge} {vdig}  {finish+3*gap} {vdig}  {finish+3*gap+edge} 0)
vf2    f2     0  pwl(0 0  {hold+5*period} 0  {hold+5*period+edge} {vdig}  {finish+2*gap} {vdig}  {finish+2*gap+edge} 0)
vf1    f1     0  pwl(0 0  {hold+6*period} 0  {hold+6*period+edge} {vdig}  {finish+1*gap} {vdig}  {finish+1*gap+edge} 0)
vf0    f0     0  pwl(0 0  {hold+7*period} 0  {hold+7*period+edge} {vdig}  {finish+0*gap} {vdig}  {finish+0*gap+edge} 0)
vlow   low    0  0

* -----------------------------------------------------------------------------
* Levels
* -----------------------------------------------------------------------------
* Each pair converts the centre of one code, and each side follows the
* plates that the ideal decisions pull. Code 255 takes t from 0.7 V to 0 V
* and x from 0.7 V to 0 V, and codes 128 and 192 land t near 0 V after a
* large step. Every fall also pulls down vrefp, which only 1 kOhm holds, and
* with it every plate and both tops of the pair for a few ns. The deepest
* dip takes t well below ground (code 225, N side, at its 8-unit plate).
vin255p  in255p  0  {vcm + 127.5*lsb/2}
vin255n  in255n  0  {vcm - 127.5*lsb/2}
vin225p  in225p  0  {vcm + 97.5*lsb/2}
vin225n  in225n  0  {vcm - 97.5*lsb/2}
vin192p  in192p  0  {vcm + 64.5*lsb/2}
vin192n  in192n  0  {vcm - 64.5*lsb/2}
vin128p  in128p  0  {vcm + 0.5*lsb/2}
vin128n  in128n  0  {vcm - 0.5*lsb/2}

xs255p in255p smpin f6  f5  f4  f3  f2  f1  f0  sw255p t255p x255p vrefp255 vrefn255 vdig hold_side
xs255n in255n smpin low low low low low low low sw255n t255n x255n vrefp255 vrefn255 vdig hold_side
xp255  t255p t255n vrefsrc vrefp255 vrefn255 low vdd vdig                          hold_pair
vsw255p sw255p t255p 0
vsw255n sw255n t255n 0

xs225p in225p smpin f6  f5  f4  low low low low sw225p t225p x225p vrefp225 vrefn225 vdig hold_side
xs225n in225n smpin low low low f3  f2  f1  f0  sw225n t225n x225n vrefp225 vrefn225 vdig hold_side
xp225  t225p t225n vrefsrc vrefp225 vrefn225 low vdd vdig                          hold_pair
vsw225p sw225p t225p 0
vsw225n sw225n t225n 0

xs192p in192p smpin f6  f5  low low low low low sw192p t192p x192p vrefp192 vrefn192 vdig hold_side
xs192n in192n smpin low low f4  f3  f2  f1  f0  sw192n t192n x192n vrefp192 vrefn192 vdig hold_side
xp192  t192p t192n vrefsrc vrefp192 vrefn192 low vdd vdig                          hold_pair
vsw192p sw192p t192p 0
vsw192n sw192n t192n 0

xs128p in128p smpin f6  low low low low low low sw128p t128p x128p vrefp128 vrefn128 vdig hold_side
xs128n in128n smpin low f5  f4  f3  f2  f1  f0  sw128n t128n x128n vrefp128 vrefn128 vdig hold_side
xp128  t128p t128n vrefsrc vrefp128 vrefn128 low vdd vdig                          hold_pair
vsw128p sw128p t128p 0
vsw128n sw128n t128n 0

.options reltol=1e-5
.save v(vdig) v(vrefsrc) v(smpin) v(f0) v(f6)
+ v(t255p) v(t255n) v(t225p) v(t225n) v(t192p) v(t192n) v(t128p) v(t128n)
+ v(x255p) v(x255n) v(x225p) v(x225n) v(x192p) v(x192n) v(x128p) v(x128n)
+ i(vsw255p) i(vsw255n) i(vsw225p) i(vsw225n) i(vsw192p) i(vsw192n) i(vsw128p) i(vsw128n)

.control
set num_threads=1
tran 10n 21.8u

* -----------------------------------------------------------------------------
* Edges of the hold and of the restore
* -----------------------------------------------------------------------------
let supply = -1
let reference = -1
meas tran supply find v(vdig) at=50n
meas tran reference find v(vrefsrc) at=50n
let half = supply/2
let thold = -1
let tfinish = -1
let trestored = -1
meas tran thold when v(smpin)=$&half fall=1
meas tran tfinish when v(f0)=$&half fall=1
meas tran trestored when v(f6)=$&half fall=1
if supply < 1 | reference < 0.5 | thold < 0 | tfinish < thold | trestored < tfinish
  echo hold_droop: an edge of the hold was not found
  quit 1
end

* -----------------------------------------------------------------------------
* Droop of each level
* -----------------------------------------------------------------------------
* t is read 0.2 us into the hold, once the turn-off of the switches has
* settled, and 1 us after the last plate is restored.
let tstart = thold + 0.2u
let tend = trestored + 1u
let droops = vector(8)
let failed = 0
let t_lowest = 1
let x_lowest = 1
let below_worst = 0
let k = 0
foreach level 255p 255n 225p 225n 192p 192n 128p 128n
  let before = -9
  let after = -9
  let t_min = 9
  let x_min = 9
  meas tran before find v(t$level) at=$&tstart
  meas tran after find v(t$level) at=$&tend
  meas tran t_min min v(t$level) from=$&thold to=$&tfinish
  meas tran x_min min v(x$level) from=$&thold to=$&tfinish
  if before < -1 | after < -1 | t_min > 1 | x_min > 1
    let failed = 1
  end
  let droops[k] = (after - before)*1e3
  if t_min < t_lowest
    let t_lowest = t_min
  end
  if x_min < x_lowest
    let x_lowest = x_min
  end

  * Charge through the t switch while t is below ground, where it can
  * conduct. The displacement current in the sense source cancels over each
  * whole dip. The window opens with the droop window, because t also dips
  * below ground at the end of sampling as the channel charge leaves.
  let below = (v(t$level) lt 0)*(time gt tstart)
  let charge = integ(i(vsw$level)*below)
  let below_fc = charge[length(charge) - 1]*1e15
  if abs(below_fc) > abs(below_worst)
    let below_worst = below_fc
  end
  let k = k + 1
end
if failed > 0
  echo hold_droop: a level measurement failed, so no figure is printed
  quit 1
end

* -----------------------------------------------------------------------------
* Worst difference between levels and charge below ground
* -----------------------------------------------------------------------------
let lsb_mv = 2*reference/256*1e3
let droop_lsb = (vecmax(droops) - vecmin(droops))/lsb_mv
let t_min_mv = t_lowest*1e3
let x_min_mv = x_lowest*1e3

* 8 Cu (2.4 pF) is seen at t with every plate held
let ctop = 2.4e-12
let undershoot_lsb = below_worst*1e-15/ctop*1e3/lsb_mv
let k = 0
foreach level 255p 255n 225p 225n 192p 192n 128p 128n
  let droop = droops[k]
  echo "droop_{$level}_mv = $&droop"
  let k = k + 1
end
echo "droop_lsb = $&droop_lsb"
echo "t_min_mv = $&t_min_mv"
echo "undershoot_fc = $&below_worst"
echo "undershoot_lsb = $&undershoot_lsb"
echo "x_min_mv = $&x_min_mv"
quit 0
.endc
.end
