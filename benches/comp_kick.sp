Khusar comp_kick: comparator kickback on the floating top plates
* =============================================================================
* comp_kick.sp  --  comparator in its place on the arrays
* =============================================================================
.include $ROOT/spice/sar_core.spice
.options reltol=1e-5

.param period = {1/450k}
.param vcm    = {vref/2}
.param tedge  = 2n

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
vdd     vdd      0 {vdd}
vdig    vdig     0 {vdig}
vshift  vshift   0 {vdig}
vref    vref_in  0 {vref}
rrefp   vref_in  vrefp 1k
vrefgnd vrefn_in 0 0
rrefn   vrefn_in vrefn 1k

* -----------------------------------------------------------------------------
* Differential input through 1 kOhm
* -----------------------------------------------------------------------------
* Levels are set by the control section.
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* -----------------------------------------------------------------------------
* Logic through kit buffers
* -----------------------------------------------------------------------------
* The plate inputs stand in for the SAR logic, which the control section
* replaces by the ideal decisions of each case.
vsmp  smp_src 0 pwl(0 {vdig} {period} {vdig} {period+tedge} 0)
vcmp  cmp_src 0 pwl(0 0)
vdp6  dp6_src 0 pwl(0 0)
vdp5  dp5_src 0 pwl(0 0)
vdp4  dp4_src 0 pwl(0 0)
vdp3  dp3_src 0 pwl(0 0)
vdp2  dp2_src 0 pwl(0 0)
vdp1  dp1_src 0 pwl(0 0)
vdp0  dp0_src 0 pwl(0 0)
vdn6  dn6_src 0 pwl(0 0)
vdn5  dn5_src 0 pwl(0 0)
vdn4  dn4_src 0 pwl(0 0)
vdn3  dn3_src 0 pwl(0 0)
vdn2  dn2_src 0 pwl(0 0)
vdn1  dn1_src 0 pwl(0 0)
vdn0  dn0_src 0 pwl(0 0)

xbsmp smp_src 0 0 vdig vdig smp     sky130_fd_sc_hd__buf_2
xbcmp cmp_src 0 0 vdig vdig cmp_clk sky130_fd_sc_hd__buf_2
xbdp6 dp6_src 0 0 vdig vdig dp6     sky130_fd_sc_hd__buf_2
xbdp5 dp5_src 0 0 vdig vdig dp5     sky130_fd_sc_hd__buf_2
xbdp4 dp4_src 0 0 vdig vdig dp4     sky130_fd_sc_hd__buf_2
xbdp3 dp3_src 0 0 vdig vdig dp3     sky130_fd_sc_hd__buf_2
xbdp2 dp2_src 0 0 vdig vdig dp2     sky130_fd_sc_hd__buf_2
xbdp1 dp1_src 0 0 vdig vdig dp1     sky130_fd_sc_hd__buf_2
xbdp0 dp0_src 0 0 vdig vdig dp0     sky130_fd_sc_hd__buf_2
xbdn6 dn6_src 0 0 vdig vdig dn6     sky130_fd_sc_hd__buf_2
xbdn5 dn5_src 0 0 vdig vdig dn5     sky130_fd_sc_hd__buf_2
xbdn4 dn4_src 0 0 vdig vdig dn4     sky130_fd_sc_hd__buf_2
xbdn3 dn3_src 0 0 vdig vdig dn3     sky130_fd_sc_hd__buf_2
xbdn2 dn2_src 0 0 vdig vdig dn2     sky130_fd_sc_hd__buf_2
xbdn1 dn1_src 0 0 vdig vdig dn1     sky130_fd_sc_hd__buf_2
xbdn0 dn0_src 0 0 vdig vdig dn0     sky130_fd_sc_hd__buf_2

* wiring between the logic and the core, as in sar_adc
cw_smp smp     0 15f
cw_cmp cmp_clk 0 15f
cw_dec dec     0 15f
cw_dp6 dp6     0 15f
cw_dp5 dp5     0 15f
cw_dp4 dp4     0 15f
cw_dp3 dp3     0 15f
cw_dp2 dp2     0 15f
cw_dp1 dp1     0 15f
cw_dp0 dp0     0 15f
cw_dn6 dn6     0 15f
cw_dn5 dn5     0 15f
cw_dn4 dn4     0 15f
cw_dn3 dn3     0 15f
cw_dn2 dn2     0 15f
cw_dn1 dn1     0 15f
cw_dn0 dn0     0 15f

* -----------------------------------------------------------------------------
* Analog core, dec loaded by a logic flop
* -----------------------------------------------------------------------------
xcore vinp vinn vrefp vrefn vdd vshift 0 smp cmp_clk
+ dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec sar_core
xff   0 dec 0 0 vdig vdig decq sky130_fd_sc_hd__dfxtp_1

* dec preset
* The timed cases set the level shifter's latch against their first
* decision during the sample, so that the first decision's delay shows at
* dec. The switch reaches the latch node inside the core.
vpreset  preset_on 0 pwl(0 0)
vpresetv preset_to 0 0
spreset  xcore.xshifter.q preset_to preset_on 0 preset
.model preset sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
save v(xcore.tp) v(xcore.tn) v(xcore.outp) v(xcore.outn) v(dec)

* -----------------------------------------------------------------------------
* Cases
* -----------------------------------------------------------------------------
* Each of the first six cases is a differential input in LSB whose last
* decision is taken with a residue of a quarter LSB: the top of the range
* (P plates all down, N all up) and the bottom (the reverse), each with both
* signs, and mid-scale (the P MSB plate and the N plates 32 to 1 down). The
* last two take their first decision at 0.35 V with a tenth of an LSB, as
* the decision time of the driven comparator bench is taken.
let cases    = vector(8)
let cases[0] = 127.25
let cases[1] = 126.75
let cases[2] = -127.25
let cases[3] = -126.75
let cases[4] = 1.25
let cases[5] = 0.75
let cases[6] = 0.1
let cases[7] = -0.1
let ncases   = 8
let ntrimmed = 6

let tclk     = 1/450e3
let vrefv    = @vref[dc]
let vddv     = @vdd[dc]
let vdigv    = @vdig[dc]
let lsb      = 2*vrefv/256
let vcmv     = vrefv/2
let target   = 0.25*lsb
let never    = 1
let tedge    = 2e-9
let tprobe   = 2.5*tclk
let tstop    = 9*tclk
let maxstep  = 2e-9
let out_half = vddv/2
let dec_half = vdigv/2

let residue  = 0*vector(8*ncases)
let error    = 0*vector(8*ncases)
let fire_ns  = 0*vector(8*ncases)
let dec_ns   = 0*vector(8*ncases)
let wrong    = 0*vector(8*ncases)
let bits     = 0*vector(7)
let falls_p  = 0*vector(7)
let falls_n  = 0*vector(7)
let undecided = 0*vector(2)
let seen      = 0*vector(2)

let c = 0
while c < ncases

* -----------------------------------------------------------------------------
* Ideal decisions
* -----------------------------------------------------------------------------
* Decision n (1 to 7) drops the plate of weight 2^(7-n) on the side that
* was higher, at the clock edge that ends its evaluation.
  let left = cases[c]
  let n = 1
  while n < 8
    let weight = 2^(7 - n)
    if left > 0
      let bits[n - 1] = 1
      let left = left - weight
    else
      let bits[n - 1] = 0
      let left = left + weight
    end
    let n = n + 1
  end

* -----------------------------------------------------------------------------
* Plate falls, then the residue trim
* -----------------------------------------------------------------------------
* The first stage trims the residue with the comparator in reset. The plates
* of the last decision fall together at 1.5 periods, and the residue read at
* 2.5 periods corrects the input for the array's own weights, so the timed
* run starts its last decision a quarter LSB away. The second stage sets the
* falls of the timed run, each at the edge that ends its decision. Cases
* that are not trimmed take the second stage only.
  let vin  = cases[c]*lsb
  let last = left*lsb
  let stage = 1
  if c < ntrimmed
    let stage = 0
  end
  while stage < 2
    let n = 1
    while n < 8
      let falls_p[n - 1] = never
      let falls_n[n - 1] = never
      let fall = 1.5*tclk
      if stage > 0
        let fall = (n + 1)*tclk
      end
      if bits[n - 1] > 0.5
        let falls_p[n - 1] = fall
      else
        let falls_n[n - 1] = fall
      end
      let n = n + 1
    end
    let f6p = falls_p[0]
    let f5p = falls_p[1]
    let f4p = falls_p[2]
    let f3p = falls_p[3]
    let f2p = falls_p[4]
    let f1p = falls_p[5]
    let f0p = falls_p[6]
    let f6n = falls_n[0]
    let f5n = falls_n[1]
    let f4n = falls_n[2]
    let f3n = falls_n[3]
    let f2n = falls_n[4]
    let f1n = falls_n[5]
    let f0n = falls_n[6]
    let e6p = f6p + tedge
    let e5p = f5p + tedge
    let e4p = f4p + tedge
    let e3p = f3p + tedge
    let e2p = f2p + tedge
    let e1p = f1p + tedge
    let e0p = f0p + tedge
    let e6n = f6n + tedge
    let e5n = f5n + tedge
    let e4n = f4n + tedge
    let e3n = f3n + tedge
    let e2n = f2n + tedge
    let e1n = f1n + tedge
    let e0n = f0n + tedge
    alter @vdp6[pwl] = [ 0 0 $&f6p 0 $&e6p $&vdigv ]
    alter @vdp5[pwl] = [ 0 0 $&f5p 0 $&e5p $&vdigv ]
    alter @vdp4[pwl] = [ 0 0 $&f4p 0 $&e4p $&vdigv ]
    alter @vdp3[pwl] = [ 0 0 $&f3p 0 $&e3p $&vdigv ]
    alter @vdp2[pwl] = [ 0 0 $&f2p 0 $&e2p $&vdigv ]
    alter @vdp1[pwl] = [ 0 0 $&f1p 0 $&e1p $&vdigv ]
    alter @vdp0[pwl] = [ 0 0 $&f0p 0 $&e0p $&vdigv ]
    alter @vdn6[pwl] = [ 0 0 $&f6n 0 $&e6n $&vdigv ]
    alter @vdn5[pwl] = [ 0 0 $&f5n 0 $&e5n $&vdigv ]
    alter @vdn4[pwl] = [ 0 0 $&f4n 0 $&e4n $&vdigv ]
    alter @vdn3[pwl] = [ 0 0 $&f3n 0 $&e3n $&vdigv ]
    alter @vdn2[pwl] = [ 0 0 $&f2n 0 $&e2n $&vdigv ]
    alter @vdn1[pwl] = [ 0 0 $&f1n 0 $&e1n $&vdigv ]
    alter @vdn0[pwl] = [ 0 0 $&f0n 0 $&e0n $&vdigv ]
    let vp = vcmv + vin/2
    let vn = vcmv - vin/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn

    if stage = 0
      alter @vcmp[pwl] = [ 0 0 ]
      tran 1n $&tprobe 0 20n
      let plate_p = 0
      let plate_n = 0
      let tread = tprobe - 5e-9
      meas tran plate_p find v(xcore.tp) at=$&tread
      meas tran plate_n find v(xcore.tn) at=$&tread
      let seen[0] = plate_p - plate_n
      destroy all
      let wanted = target
      if last < 0
        let wanted = -target
      end
      let vin = vin + (wanted - seen[0])
    end
    let stage = stage + 1
  end

* -----------------------------------------------------------------------------
* Timed run, eight decisions
* -----------------------------------------------------------------------------
* The comparator evaluates in the second half of periods 1 to 8 after the
* sample.
  alter @vpreset[pwl] = [ 0 0 ]
  if c >= ntrimmed
    let release = 0.5*tclk
    let released = release + tedge
    alter @vpreset[pwl] = [ 0 1 $&release 1 $&released 0 ]
    let preset = vdigv
    if cases[c] < 0
      let preset = 0
    end
    alter vpresetv dc = $&preset
  end
  let clock = 0*vector(66)
  let n = 0
  while n < 8
    let rise = (n + 1.5)*tclk
    let fall = (n + 2)*tclk
    let clock[8*n + 2] = rise
    let clock[8*n + 4] = rise + tedge
    let clock[8*n + 5] = vdigv
    let clock[8*n + 6] = fall
    let clock[8*n + 7] = vdigv
    let clock[8*n + 8] = fall + tedge
    let n = n + 1
  end
  alter @vcmp[pwl] = clock
  tran 1n $&tstop 0 $&maxstep
  let plates = v(xcore.tp) - v(xcore.tn)

* -----------------------------------------------------------------------------
* Each decision
* -----------------------------------------------------------------------------
* The residue is read just before the clock edge. The latch has fired when
* one output passes half of vdd, and the worst move of the top-plate
* difference from the residue up to then is the kick error. The decision
* is dec at the end of the evaluation, where the logic samples it. Each
* reading starts at a value that fails its check, since a failed meas keeps
* its old value.
  let n = 0
  while n < 8
    let i = 8*c + n
    let rise  = (n + 1.5)*tclk
    let tread = rise - 2e-9
    let tend  = (n + 2)*tclk - 5e-9
    let tp_at = 0
    let tn_at = 0
    let outp_end = -1
    let outn_end = -1
    let dec_start = -1
    let dec_end = -1
    meas tran tp_at find v(xcore.tp) at=$&tread
    meas tran tn_at find v(xcore.tn) at=$&tread
    meas tran outp_end find v(xcore.outp) at=$&tend
    meas tran outn_end find v(xcore.outn) at=$&tend
    meas tran dec_start find v(dec) at=$&tread
    meas tran dec_end find v(dec) at=$&tend
    let residue[i] = tp_at - tn_at
    let fire = -1
    if outp_end > out_half and outn_end < out_half
      meas tran fire when v(xcore.outp)=$&out_half rise=1 td=$&rise
    end
    if outn_end > out_half and outp_end < out_half
      meas tran fire when v(xcore.outn)=$&out_half rise=1 td=$&rise
    end
    let wrong[i] = 1
    let error[i] = 0
    let fire_ns[i] = -1
    let dec_ns[i] = -1
    if fire > rise and fire < tend
      let fire_ns[i] = (fire - rise)*1e9
      let highest = 0
      let lowest = 0
      meas tran highest max plates from=$&rise to=$&fire
      meas tran lowest min plates from=$&rise to=$&fire
      let error[i] = max(highest - residue[i], residue[i] - lowest)
      if dec_end > dec_half and residue[i] > 0
        let wrong[i] = 0
      end
      if dec_end < dec_half and residue[i] < 0
        let wrong[i] = 0
      end
      let turned = -1
      if dec_start < dec_half and dec_end > dec_half
        meas tran turned when v(dec)=$&dec_half rise=1 td=$&rise
      end
      if dec_start > dec_half and dec_end < dec_half
        meas tran turned when v(dec)=$&dec_half fall=1 td=$&rise
      end
      if turned > rise
        let dec_ns[i] = (turned - rise)*1e9
      end
    else
      let undecided[0] = undecided[0] + 1
    end
    let n = n + 1
  end
  destroy all

  let last_lsb   = residue[8*c + 7]/lsb
  let kick_lsb   = error[8*c + 7]/lsb
  let fire_last  = fire_ns[8*c + 7]
  let wrong_last = wrong[8*c + 7]
  let input_lsb  = cases[c]
  let first_lsb  = residue[8*c]/lsb
  let fire_first = fire_ns[8*c]
  let dec_first  = dec_ns[8*c]
  echo "case $&c: input $&input_lsb LSB, first residue $&first_lsb LSB fired $&fire_first ns dec $&dec_first ns, last residue $&last_lsb LSB, kick $&kick_lsb LSB, fired $&fire_last ns, wrong $&wrong_last"
  let c = c + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let kick_any_lsb    = vecmax(error)/lsb
let kick_lsb        = 0
let c = 0
while c < ntrimmed
  let kick_lsb = max(kick_lsb, error[8*c + 7]/lsb)
  let c = c + 1
end
let first_fire_ns   = max(fire_ns[8*ntrimmed], fire_ns[8*ntrimmed + 8])
let first_dec_ns    = max(dec_ns[8*ntrimmed], dec_ns[8*ntrimmed + 8])
let first_dec_least = min(dec_ns[8*ntrimmed], dec_ns[8*ntrimmed + 8])
let wrong_decisions = mean(wrong)*length(wrong)
let fire_worst_ns   = vecmax(fire_ns)
if undecided[0] > 0
  let count = undecided[0]
  echo "comp_kick: $&count decisions did not fire within their evaluation"
end
echo "kick_lsb = $&kick_lsb"
echo "kick_any_lsb = $&kick_any_lsb"
echo "wrong_decisions = $&wrong_decisions"
echo "first_fire_ns = $&first_fire_ns"
if first_dec_least > 0
  echo "first_dec_ns = $&first_dec_ns"
else
  echo "comp_kick: dec did not turn at a timed first decision, so first_dec_ns is not printed"
end
echo "fire_worst_ns = $&fire_worst_ns"
.endc
.end
