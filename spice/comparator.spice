* ============================================================================
* comparator.spice  --  PMOS-input dynamic amplifier with latch
* ============================================================================
.subckt comparator inp inn clk outp outn vdd vss

* ----------------------------------------------------------------------------
* Clock phase at vdd
* ----------------------------------------------------------------------------
* lvt pull-up, since a regular pfet has almost no drive at 0.75 V and slow
xckp  clkb clk  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xckn  clkb clk  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Dynamic amplifier
* ----------------------------------------------------------------------------
* Tail sized for the decision at 0.35 V and slow, where its triode drop
* costs pair current. It turns on fast enough to kick the floating top
* plates, which the drivers' 6 um restore devices must hold.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26

* L of 1 um for current-factor matching. 5 um of W for weak-inversion
* current at slow; the gate adds about 10 fF to each top plate in reset.
xinp1 da   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=1    ad=0.725 as=0.4125 pd=5.58 ps=2.83
xinp2 da   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=1    ad=0.725 as=0.4125 pd=5.58 ps=2.83
xinn1 db   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=1    ad=0.725 as=0.4125 pd=5.58 ps=2.83
xinn2 db   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=1    ad=0.725 as=0.4125 pd=5.58 ps=2.83

* lvt, so that da and db clear in reset before the precharge meets drivers
* that are still on
xrsta da   clkb vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstb db   clkb vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* lvt at a W/L of 81, so that they conduct while the pair is still
* saturated near 0 V common mode; their gates set the decision time at slow.
* Drawn as four fingers a side in common centroid.
xdrva1 sa   da   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrva2 sa   da   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrva3 sa   da   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrva4 sa   da   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrvb1 sb   db   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrvb2 sb   db   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrvb3 sb   db   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrvb4 sb   db   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38

* Footer open in reset and on from vdig in evaluation, which raises the
* gain ahead of the drivers and shortens the decision at slow.
xfoot foot clk  vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* lvt and short for regeneration at slow and 0.75 V. Behind the drivers'
* gain their mismatch matters little.
xlna  xa   xb   sa   vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlnb  xb   xa   sb   vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Shorts sa and sb in reset, or they keep the last decision through it.
* Minimum lvt size, since its channel charge lands on two like nodes.
xeqs  sa   clkb sb   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* lvt for regeneration at 0.75 V. Off with vdd across them after a
* decision, they leak most of the comparator's current at ff and 70 C.
xlpa  xa   xb   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xlpb  xb   xa   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58

* Gated by clk at vdig, so it opens before the tail turns on. Minimum
* regular devices keep the channel charge that lands on xa and xb small.
xpra  xa   clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprb  xb   clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Outputs, low in reset
* ----------------------------------------------------------------------------
* Narrow lvt pull-ups load xa and xb little. L of 0.7 um, since each sits
* off with vdd across it in reset and leaked 140 nA at fast when shorter.
xopp  outp xb   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42
xopn  outp xb   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xonp  outn xa   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42
xonn  outn xa   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
