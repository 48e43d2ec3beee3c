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
* The tail is a narrow current limiter. Near 0 V input common mode a wide
* tail would pull the tail node to vdd at once, and the pair's channel charge
* (about 12 fC a side at fast) would kick the top plates while the decision
* is made, more on the side whose plates hang on the weak lvt pull-ups of
* the drivers, which turned the last decisions of codes 2 and 253 at fast.
* At L of 2 um it passes about 1.7 uA at fast and 0 V until the latch fires.
* At L of 4 um it dropped about 15 mV in triode at 0.35 V and slow, which
* cost the pair a fifth of its weak-inversion current and the decision
* 140 ns.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.122 as=0.122 pd=1.42 ps=1.42

* pair: L of 1 um for current-factor matching, area for offset. The gate
* loads each top plate with about 8 fF in reset and about 33 fF of oxide
* while the channel is inverted.
xinp  da   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58 ps=8.58
xinn  db   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58 ps=8.58

* Reset devices are lvt. A regular device of this size has only 0.75 V of
* gate drive at slow, and with mismatch it took up to 370 ns to clear da. The
* precharge meanwhile pulled the latch against drivers that were still on,
* and the latch flipped the held decision during the reset.
xrsta da   clkb vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstb db   clkb vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Drivers are lvt so that they conduct before da and db reach the tail node
* at a common mode near 0 V, where the pair leaves saturation. Their gate is
* most of the integrating capacitance, so the area trades decision time at
* 0.35 V and slow against the offset shift. At 1 um wide the pair had to
* drive da so close to the tail node near 0 V that the gain ahead of the
* drivers fell to about 3, and the shift sigma grew to 2.6 mV at slow.
xdrva sa   da   vss  vss sky130_fd_pr__nfet_01v8_lvt w=3.5  l=0.5  ad=1.015 as=1.015 pd=7.58 ps=7.58
xdrvb sb   db   vss  vss sky130_fd_pr__nfet_01v8_lvt w=3.5  l=0.5  ad=1.015 as=1.015 pd=7.58 ps=7.58

* Near 0 V common mode the amplifier gain ahead of the latch is only a few,
* so the cross-coupled NMOS are regular devices of some area for matching.
* Their gate is most of the load on xa and xb, and at 3 by 1 um it held the
* regeneration back by about 65 ns at slow. At 1.5 by 0.5 um a 10 mV offset
* of one of them moves the shift by 0.3 mV at slow and 0.4 mV at typical.
xlna  xa   xb   sa   vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.5  ad=0.435 as=0.435 pd=3.58 ps=3.58
xlnb  xb   xa   sb   vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.5  ad=0.435 as=0.435 pd=3.58 ps=3.58
* The sources of the cross-coupled NMOS are shorted together in reset. Left
* floating, they kept the previous decision through the reset: at slow,
* after a 40 LSB decision they still differed by over 100 mV at the next
* clock, and a 0.5 LSB input then resolved as the previous decision (0.8 LSB
* of memory). Precharging them to vdd removed the memory too but cost 50 ns of
* decision at slow, since the drivers then start from vdd; shorted, they
* start near vdd less a threshold, as before. lvt, since clkb is at vdd and
* the nodes sit near 0.4 V. Minimum size, as its channel charge splits
* between two like nodes at turn-off. No current flows through it in reset.
xeqs  sa   clkb sb   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
