Khusar sampling switch tracking of the top plate and LSB node reset
* =============================================================================
* switch_track.sp  --  settling of t and x while the sample is taken
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
vdig     vdig     0  {vdig}
vrefsrc  vrefsrc  0  {vref}
rrefp    vrefsrc  vrefp  1k

* -----------------------------------------------------------------------------
* Sample and input
* -----------------------------------------------------------------------------
* smp rises at 10 ns. The input steps to full scale at 100 ns, where the
* switch has the least overdrive.
vsmpin   smpin    0  pwl(0 0  10n 0  10.5n {vdig})
xbsmp    smpin  0 0 vdig vdig smp  sky130_fd_sc_hd__buf_2
vinsrc   vinsrc   0  pwl(0 0  100n 0  101n 0.7)
rin      vinsrc   vin  1k

* -----------------------------------------------------------------------------
* Switch and its loads
* -----------------------------------------------------------------------------
* The array presents 2.4 pF at t and the 16 units of the LSB sub-array
* 4.8 pF at x.
xswitch  vin t x vrefp smp 0  sample_switch
xct      t  0  sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2
xcxa     x  0  sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2
xcxb     x  0  sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2

* x starts low, as after codes that pull the whole LSB sub-array down.
.ic v(x)=0

.options reltol=1e-5
.save v(t) v(x) v(vrefp) v(vrefsrc) v(smp) v(vinsrc)

.control
set num_threads=1
tran 1n 2.6u 0 2n

* -----------------------------------------------------------------------------
* Edges and final levels
* -----------------------------------------------------------------------------
let lsb = 1.4/256
let band = 0.25*lsb
let tsmp = -1
let tstep = -1
let supply = -1
let tfinal = -1
let reffinal = -1
let reference = -1
meas tran supply max v(smp) from=1u to=2.6u
let half = supply/2
meas tran tsmp when v(smp)=$&half rise=1
meas tran tstep when v(vinsrc)=0.35 rise=1
meas tran tfinal avg v(t) from=2.55u to=2.6u
meas tran reffinal avg v(vrefp) from=2.55u to=2.6u
meas tran reference find v(vrefsrc) at=2.5u

* The run decides only if both nodes have come to rest by its end: t at the
* input and x at the reference.
if supply < 1 | tsmp < 0 | tstep < 0 | abs(tfinal - 0.7) > band/4 | reference < 0 | abs(reffinal - reference) > band/4
  echo switch_track: an edge or a final level is missing
  quit 1
end

* -----------------------------------------------------------------------------
* Settling to 0.25 LSB
* -----------------------------------------------------------------------------
let tlast = -1
let xlast = -1
let terror = abs(v(t) - tfinal)
let xerror = abs(v(x) - v(vrefp))
meas tran tlast when terror=$&band cross=last
meas tran xlast when xerror=$&band cross=last
let xend = xerror[length(xerror) - 1]
if tlast < tstep | xlast < tsmp | xend > band/4
  echo switch_track: a settling measurement failed
  quit 1
end

let t_track_ns = (tlast - tstep)*1e9
let x_reset_ns = (xlast - tsmp)*1e9
let track_ns = t_track_ns
if x_reset_ns > t_track_ns
  let track_ns = x_reset_ns
end
echo "t_track_ns = $&t_track_ns"
echo "x_reset_ns = $&x_reset_ns"
echo "track_ns = $&track_ns"
quit 0
.endc
.end
