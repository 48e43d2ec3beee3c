Khusar adc_idle: static power of each supply, no conversion started
* =============================================================================
* adc_idle.sp  --  whole converter held idle, static supply power
* =============================================================================
.include $ROOT/benches/adc_fixture.spice

* Clock periods run before the average is taken. Every supply current was
* flat from the second period on at tt and at ff with passives high.
.param settle = 9
vsettle settle 0 {settle}
rsettle settle 0 1meg

* -----------------------------------------------------------------------------
* Input at mid-scale
* -----------------------------------------------------------------------------
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}

.control
save v(clk) v(start) v(vdig) v(xadc.smp) v(xadc.cmp_clk) v(eoc)
+ i(vdd) i(vref) i(vshift) i(vdig)

* -----------------------------------------------------------------------------
* Start held low
* -----------------------------------------------------------------------------
* The fixture raises start after reset. It is held low here instead, so the
* logic stays idle with the clock running and reset released as in adc_dc.
alter @vstart[pwl] = [ 0 0 1 0 ]

* -----------------------------------------------------------------------------
* Run length
* -----------------------------------------------------------------------------
* The current is taken from a transient, because a failed operating point
* silently becomes a transient one and can leave the comparator latch and the
* level shifter metastable. Static power is the average over nine clock
* periods, the length of one conversion, after the settling periods.
let tclk  = 1/450e3
let tfrom = @vsettle[dc]*tclk
let tto   = tfrom + 9*tclk
tran 20n $&tto

* -----------------------------------------------------------------------------
* Idle check
* -----------------------------------------------------------------------------
* The figures are static power only if nothing but the clock moved. Every
* measure starts from a value that fails, because a failed meas keeps it.
let half   = v(vdig)[0]/2
let failed = 0
let peak   = 9
meas tran peak max v(start)
let failed = failed + (peak gt half)
let peak = 9
meas tran peak max v(xadc.smp)
let failed = failed + (peak gt half)
let peak = 9
meas tran peak max v(xadc.cmp_clk)
let failed = failed + (peak gt half)
let peak = 9
meas tran peak max v(eoc)
let failed = failed + (peak gt half)

* -----------------------------------------------------------------------------
* Static power by supply
* -----------------------------------------------------------------------------
let idd    = 9
let iref   = 9
let ishift = 9
let idig   = 9
meas tran idd    avg i(vdd)    from=$&tfrom to=$&tto
meas tran iref   avg i(vref)   from=$&tfrom to=$&tto
meas tran ishift avg i(vshift) from=$&tfrom to=$&tto
meas tran idig   avg i(vdig)   from=$&tfrom to=$&tto
let failed = failed + (idd gt 1) + (iref gt 1) + (ishift gt 1) + (idig gt 1)
let vddv               = @vdd[dc]
let vdigv              = @vdig[dc]
let vrefv              = @vref[dc]
let idle_comparator_nw = -idd*vddv*1e9
let idle_reference_nw  = -iref*vrefv*1e9
let idle_shift_nw      = -ishift*vdigv*1e9
let idle_drive_nw      = -idig*vdigv*1e9

if failed > 0
  echo "adc_idle: a logic output rose or a measurement failed, so no figure is printed"
else
  echo "idle_comparator_nw = $&idle_comparator_nw"
  echo "idle_reference_nw = $&idle_reference_nw"
  echo "idle_shift_nw = $&idle_shift_nw"
  echo "idle_drive_nw = $&idle_drive_nw"
end
.endc
.end
