Khusar DAC bit weights, both sides
* =============================================================================
* dac_weights.sp  --  bit weights of both DAC sides from top-plate steps
* =============================================================================
* These weights are also the ratios that the model's ENOB runs must take. The
* specification wants them from the extracted array with mismatch on every
* MIM unit; sign-off simulates the extracted netlist once the array is drawn.
* Until then the weights are the schematic's and the rows stay open.

.include $ROOT/spice/sar_core.spice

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
* Inputs
* -----------------------------------------------------------------------------
* Both tops are sampled at 0.7 V, so that the seven falls of each side walk t
* down to about 5 mV and never below ground.
vinpsrc  vinpsrc  0  0.7
rinp     vinpsrc  vinp  1k
vinnsrc  vinnsrc  0  0.7
rinn     vinnsrc  vinn  1k

* -----------------------------------------------------------------------------
* Logic through kit buffers
* -----------------------------------------------------------------------------
* Hold from 2.5 us. P plates fall every 0.8 us from 3.0 us, bit 6 first,
* then N plates from 8.6 us.
.param step = 0.8u
.param first = 3u
.param edge = 0.5n
vsmpin   smpin  0  pwl(0 0  10n 0  {10n+edge} {vdig}  2.5u {vdig}  {2.5u+edge} 0)
vp6in    p6in   0  pwl(0 0  {first+0*step} 0   {first+0*step+edge} {vdig})
vp5in    p5in   0  pwl(0 0  {first+1*step} 0   {first+1*step+edge} {vdig})
vp4in    p4in   0  pwl(0 0  {first+2*step} 0   {first+2*step+edge} {vdig})
vp3in    p3in   0  pwl(0 0  {first+3*step} 0   {first+3*step+edge} {vdig})
vp2in    p2in   0  pwl(0 0  {first+4*step} 0   {first+4*step+edge} {vdig})
vp1in    p1in   0  pwl(0 0  {first+5*step} 0   {first+5*step+edge} {vdig})
vp0in    p0in   0  pwl(0 0  {first+6*step} 0   {first+6*step+edge} {vdig})
vn6in    n6in   0  pwl(0 0  {first+7*step} 0   {first+7*step+edge} {vdig})
vn5in    n5in   0  pwl(0 0  {first+8*step} 0   {first+8*step+edge} {vdig})
vn4in    n4in   0  pwl(0 0  {first+9*step} 0   {first+9*step+edge} {vdig})
vn3in    n3in   0  pwl(0 0  {first+10*step} 0  {first+10*step+edge} {vdig})
vn2in    n2in   0  pwl(0 0  {first+11*step} 0  {first+11*step+edge} {vdig})
vn1in    n1in   0  pwl(0 0  {first+12*step} 0  {first+12*step+edge} {vdig})
vn0in    n0in   0  pwl(0 0  {first+13*step} 0  {first+13*step+edge} {vdig})
vlow     low    0  0

xbsmp  smpin  0 0 vdig vdig smp   sky130_fd_sc_hd__buf_2
xbclk  low    0 0 vdig vdig clk   sky130_fd_sc_hd__buf_2
xbp6   p6in   0 0 vdig vdig ap6   sky130_fd_sc_hd__buf_2
xbp5   p5in   0 0 vdig vdig ap5   sky130_fd_sc_hd__buf_2
xbp4   p4in   0 0 vdig vdig ap4   sky130_fd_sc_hd__buf_2
xbp3   p3in   0 0 vdig vdig ap3   sky130_fd_sc_hd__buf_2
xbp2   p2in   0 0 vdig vdig ap2   sky130_fd_sc_hd__buf_2
xbp1   p1in   0 0 vdig vdig ap1   sky130_fd_sc_hd__buf_2
xbp0   p0in   0 0 vdig vdig ap0   sky130_fd_sc_hd__buf_2
xbn6   n6in   0 0 vdig vdig an6   sky130_fd_sc_hd__buf_2
xbn5   n5in   0 0 vdig vdig an5   sky130_fd_sc_hd__buf_2
xbn4   n4in   0 0 vdig vdig an4   sky130_fd_sc_hd__buf_2
xbn3   n3in   0 0 vdig vdig an3   sky130_fd_sc_hd__buf_2
xbn2   n2in   0 0 vdig vdig an2   sky130_fd_sc_hd__buf_2
xbn1   n1in   0 0 vdig vdig an1   sky130_fd_sc_hd__buf_2
xbn0   n0in   0 0 vdig vdig an0   sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* P side
* -----------------------------------------------------------------------------
xswp     vinp tp xp vrefp smp 0                 sample_switch
xdp6     ap6  bp6 vrefp vrefn 0                 dac_driver
xdp5     ap5  bp5 vrefp vrefn 0                 dac_driver
xdp4     ap4  bp4 vrefp vrefn 0                 dac_driver
xdp3     ap3  bp3 vrefp vrefn 0                 dac_driver
xdp2     ap2  bp2 vrefp vrefn 0                 dac_driver
xdp1     ap1  bp1 vrefp vrefn 0                 dac_driver
xdp0     ap0  bp0 vrefp vrefn 0                 dac_driver
xarrp    tp xp bp6 bp5 bp4 bp3 bp2 bp1 bp0 0    dac_array

* -----------------------------------------------------------------------------
* N side
* -----------------------------------------------------------------------------
xswn     vinn tn xn vrefp smp 0                 sample_switch
xdn6     an6  bn6 vrefp vrefn 0                 dac_driver
xdn5     an5  bn5 vrefp vrefn 0                 dac_driver
xdn4     an4  bn4 vrefp vrefn 0                 dac_driver
xdn3     an3  bn3 vrefp vrefn 0                 dac_driver
xdn2     an2  bn2 vrefp vrefn 0                 dac_driver
xdn1     an1  bn1 vrefp vrefn 0                 dac_driver
xdn0     an0  bn0 vrefp vrefn 0                 dac_driver
xarrn    tn xn bn6 bn5 bn4 bn3 bn2 bn1 bn0 0    dac_array

* -----------------------------------------------------------------------------
* Routes of the converter core
* -----------------------------------------------------------------------------
xroutes  tp tn xp xn bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0
+ core_routes

* -----------------------------------------------------------------------------
* Comparator load, held in reset
* -----------------------------------------------------------------------------
xcomp    tp tn clk outp outn vdd 0              comparator
xshift   outp outn dec vdig 0                   level_shifter
xbdec    dec  0 0 vdig vdig decbuf              sky130_fd_sc_hd__buf_2

.options reltol=1e-5
.save v(tp) v(tn) v(vrefsrc)

.control
set num_threads=1
tran 10n 14.2u

* -----------------------------------------------------------------------------
* Steps of each top plate
* -----------------------------------------------------------------------------
* Each step is taken from 5 ns before its edge to 0.7 us after it, where the
* slow corner has settled to well under 0.01 LSB. The edge times repeat the
* first and step parameters of the logic sources.
let reference = -1
meas tran reference find v(vrefsrc) at=1u
if reference < 0.5
  echo dac_weights: reference level not found
  quit 1
end
echo "vref $&reference" > dac_weights.txt

let failed = 0
let slot = 0
foreach side p n
  let index = 0
  while index < 7
    let edge = 3u + slot*0.8u
    let before = edge - 5n
    let after = edge + 0.7u
    let level_before = -1
    let level_after = -1
    meas tran level_before find v(t$side) at=$&before
    meas tran level_after find v(t$side) at=$&after
    if level_before < 0 | level_after < -0.05
      let failed = 1
    end
    let bit = 6 - index
    let weight = level_before - level_after
    echo "$side $&bit $&weight" >> dac_weights.txt
    echo weight_{$side}{$&bit}_v = $&weight
    let index = index + 1
    let slot = slot + 1
  end
end

* A failed step spoils the file as well, so that no figure can be drawn from
* the weights already written.
if failed > 0
  echo dac_weights: a step measurement failed
  echo "garbled" >> dac_weights.txt
  quit 1
end
quit 0
.endc
.end
