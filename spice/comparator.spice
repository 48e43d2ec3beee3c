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
* The tail is a long, narrow current limiter. Near 0 V input common mode a
* wide tail would pull the tail node to vdd, and the pair's channel charge
* (about 12 fC a side at fast) would kick the top plates by 5 to 10 mV, more
* on the side whose plates hang on the weak lvt pull-ups of the drivers, which
* turned the last decisions of codes 2 and 253 at fast. Limited to about 2 uA
* at fast, the tail node stays near the pair's threshold and the kick stays
* near 1 mV. At 0.35 V and slow the pair sets the current and the tail only
* drops tens of mV in triode.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42

* pair: L of 1 um for current-factor matching, area for offset, gate near 8 fF
xinp  da   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
xinn  db   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58 ps=8.58

* reset, minimum size
xrsta da   clkb vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstb db   clkb vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Drivers are lvt so that they conduct before da and db reach the tail node
* at a common mode near 0 V, where the pair leaves saturation. Their gate is
* most of the integrating capacitance.
xdrva sa   da   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
xdrvb sb   db   vss  vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58

* Near 0 V common mode the amplifier gain ahead of the latch is only a few,
* so the offset of the cross-coupled NMOS sets most of the offset shift.
* They are large, regular devices for matching.
xlna  xa   xb   sa   vss sky130_fd_pr__nfet_01v8     w=3    l=1    ad=0.87  as=0.87  pd=6.58 ps=6.58
xlnb  xb   xa   sb   vss sky130_fd_pr__nfet_01v8     w=3    l=1    ad=0.87  as=0.87  pd=6.58 ps=6.58
xlpa  xa   xb   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
xlpb  xb   xa   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58

* Precharge is gated by clk at vdig levels, so it opens before the tail
* turns on. Minimum regular devices keep the mismatch of their channel
* charge, which lands on xa and xb at turn-off, small.
xpra  xa   clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprb  xb   clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Outputs, low in reset
* ----------------------------------------------------------------------------
* lvt pull-ups at L of 1 um, for drive at slow and low leakage at fast
xopp  outp xb   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26
xopn  outp xb   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xonp  outn xa   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26
xonn  outn xa   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
cwckb clkb vss 1f
cwtl  tail vss 1f
cwda  da   vss 0.5f
cwdb  db   vss 0.5f
cwsa  sa   vss 0.2f
cwsb  sb   vss 0.2f
cwxa  xa   vss 0.5f
cwxb  xb   vss 0.5f
cwop  outp vss 1f
cwon  outn vss 1f
.ends
