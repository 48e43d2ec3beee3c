Khusar DAC MSB step settling, one side
* =============================================================================
* dac_step.sp  --  MSB plate step and settling of the top plate
* =============================================================================
* The specification judges this settling on the extracted array. The deck
* names dac_array only as a cell, so sign-off simulates the extracted netlist
* once the array is drawn and given its layout key, with mismatch on every
* MIM unit. Until then the figure is the schematic's, and the row stays open
* because the layout is missing. Coupling between the t and x wiring raises
* the bridge and the LSB weights, which only the extracted array shows.

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
vdd      vdd      0  {vdd}
vdig     vdig     0  {vdig}
vrefsrc  vrefsrc  0  {vref}
rrefp    vrefsrc  vrefp  1k
vrefnsrc vrefnsrc 0  0
rrefn    vrefnsrc vrefn  1k

* -----------------------------------------------------------------------------
* Input and comparator reference
* -----------------------------------------------------------------------------
* The higher side at full scale, so t falls from 0.7 V to about 0.35 V.
vinsrc   vinsrc   0  0.7
rin      vinsrc   vin  1k
vcmsrc   vcmsrc   0  0.35
rcm      vcmsrc   inn  1k

* -----------------------------------------------------------------------------
* Logic through kit buffers
* -----------------------------------------------------------------------------
* Hold ends at 2.5 us and the MSB plate falls at 3.0 us.
vsmpin   smpin    0  pwl(0 0  10n 0  10.5n {vdig}  2.5u {vdig}  2.5005u 0)
vmsbin   msbin    0  pwl(0 0  3u 0  3.0005u {vdig})
vlow     low      0  0

xbsmp  smpin  0 0 vdig vdig smp  sky130_fd_sc_hd__buf_2
xbclk  low    0 0 vdig vdig clk  sky130_fd_sc_hd__buf_2
xb6    msbin  0 0 vdig vdig a6   sky130_fd_sc_hd__buf_2
xb5    low    0 0 vdig vdig a5   sky130_fd_sc_hd__buf_2
xb4    low    0 0 vdig vdig a4   sky130_fd_sc_hd__buf_2
xb3    low    0 0 vdig vdig a3   sky130_fd_sc_hd__buf_2
xb2    low    0 0 vdig vdig a2   sky130_fd_sc_hd__buf_2
xb1    low    0 0 vdig vdig a1   sky130_fd_sc_hd__buf_2
xb0    low    0 0 vdig vdig a0   sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Switch, drivers, array and comparator load
* -----------------------------------------------------------------------------
xswitch  vin t x vrefp smp 0                sample_switch
xd6      a6  b6 vrefp vrefn 0               dac_driver
xd5      a5  b5 vrefp vrefn 0               dac_driver
xd4      a4  b4 vrefp vrefn 0               dac_driver
xd3      a3  b3 vrefp vrefn 0               dac_driver
xd2      a2  b2 vrefp vrefn 0               dac_driver
xd1      a1  b1 vrefp vrefn 0               dac_driver
xd0      a0  b0 vrefp vrefn 0               dac_driver
xarray   t x b6 b5 b4 b3 b2 b1 b0 0         dac_array
* Reset state, clk low, as during every DAC step.
xcomp    t inn clk outp outn vdd 0          comparator
xshift   outp outn dec vdig 0               level_shifter
xbdec    dec   0 0 vdig vdig decbuf         sky130_fd_sc_hd__buf_2

.options reltol=1e-5
.save v(t) v(a6) v(vdig)

.control
set num_threads=1
* A 50 ps ceiling keeps the step resolved well below 1 ns.
tran 50p 4.2u 0 50p

* -----------------------------------------------------------------------------
* Settling to 0.25 LSB
* -----------------------------------------------------------------------------
let lsb = 1.4/256
let band = 0.25*lsb
let tedge = -1
let tlast = -1
let tfinal = -1
let supply = -1
meas tran supply find v(vdig) at=1u
let half = supply/2
meas tran tedge when v(a6)=$&half rise=1
meas tran tfinal avg v(t) from=4.15u to=4.2u
let error = abs(v(t) - tfinal)
meas tran tlast when error=$&band cross=last
if supply < 1 | tedge < 0 | tlast < tedge | tfinal < 0
  echo dac_step: a settling measurement failed
  quit 1
end
let settle_ns = (tlast - tedge)*1e9
let step_mv = (0.7 - tfinal)*1e3
echo "settle_ns = $&settle_ns"
echo "step_mv = $&step_mv"

* waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata dac_step_wave.txt v(t) v(a6)
quit 0
.endc
.end
