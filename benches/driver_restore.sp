Khusar DAC driver restore of the largest bottom plate
* =============================================================================
* driver_restore.sp  --  b3 plate fall and restore through one driver
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
vdig     vdig     0  {vdig}
vrefsrc  vrefsrc  0  {vref}
rrefp    vrefsrc  vrefp  1k
vrefnsrc vrefnsrc 0  0
rrefn    vrefnsrc vrefn  1k

* -----------------------------------------------------------------------------
* Driver input through a kit buffer
* -----------------------------------------------------------------------------
* The plate falls at 0.1 us and is released at 1.1 us.
vain     ain  0  pwl(0 0  100n 0  100.5n {vdig}  1.1u {vdig}  1.1005u 0)
xbuf     ain  0 0 vdig vdig a  sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Driver and the b3 plate
* -----------------------------------------------------------------------------
* 8 Cu, bottom plate (c1) on the driver as in the array
xdriver  a y vrefp vrefn 0  dac_driver
xplate   0 y  sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2

.options reltol=1e-5
.save v(a) v(y) v(vrefp) v(vrefn) v(vdig)

.control
set num_threads=1
tran 1n 5.1u

* -----------------------------------------------------------------------------
* Edges and settled levels
* -----------------------------------------------------------------------------
let band = 0.25*1.4/256
let supply = -1
let trise = -1
let tfall = -1
let lowlevel = -1
let highlevel = -1
let yend = -1
meas tran supply find v(vdig) at=50n
let half = supply/2
meas tran trise when v(a)=$&half rise=1
meas tran tfall when v(a)=$&half fall=1
meas tran lowlevel avg v(vrefn) from=1.05u to=1.1u
meas tran highlevel avg v(vrefp) from=5.0u to=5.1u
meas tran yend avg v(y) from=5.0u to=5.1u
if supply < 1 | trise < 0 | tfall < trise | lowlevel < 0 | highlevel < 0.5 | yend < 0
  echo driver_restore: an edge or level measurement failed
  quit 1
end

* y must have come to rest well inside the band, or the run decides nothing.
if abs(yend - highlevel) > band/2
  echo driver_restore: y did not settle near vrefp by the end of the run
  quit 1
end

* -----------------------------------------------------------------------------
* Fall and restore to 0.25 LSB
* -----------------------------------------------------------------------------
let tdown = -1
let tup = -1
let fallerror = abs(v(y) - lowlevel)
let riseerror = abs(v(y) - highlevel)
meas tran tdown when fallerror=$&band cross=last from=$&trise to=$&tfall
meas tran tup when riseerror=$&band cross=last
if tdown < trise | tup < tfall
  echo driver_restore: a settling measurement failed
  quit 1
end
let fall_ns = (tdown - trise)*1e9
let restore_ns = (tup - tfall)*1e9
echo "fall_ns = $&fall_ns"
echo "restore_ns = $&restore_ns"
quit 0
.endc
.end
