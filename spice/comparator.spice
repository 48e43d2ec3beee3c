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
* At 0.84 by 1 um it passes about 7 uA at fast and 0 V until the latch
* fires. Its triode drop at 0.35 V and slow still costs the pair current:
* at 0.42 by 2 um the decision took 50 ns longer. A stronger tail raised the
* offset shift at fast, so it is kept here.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26

* pair: L of 1 um for current-factor matching, area for offset. A W of 5 um
* rather than 4 gives the pair the weak-inversion current that took 36 ns off
* the decision at slow. The gate loads each top plate with about 10 fF in
* reset and about 41 fF of oxide while the channel is inverted.
xinp1 da   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=1    ad=0.725 as=0.4125 pd=5.58 ps=2.83
xinp2 da   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=1    ad=0.725 as=0.4125 pd=5.58 ps=2.83
xinn1 db   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=1    ad=0.725 as=0.4125 pd=5.58 ps=2.83
xinn2 db   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=1    ad=0.725 as=0.4125 pd=5.58 ps=2.83

* Reset devices are lvt. A regular device of this size has only 0.75 V of
* gate drive at slow, and with mismatch it took up to 370 ns to clear da. The
* precharge meanwhile pulled the latch against drivers that were still on,
* and the latch flipped the held decision during the reset.
xrsta da   clkb vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstb db   clkb vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Drivers must conduct before da and db reach the tail node, which sits
* only about 0.45 V up at a common mode near 0 V and fast. Past that point
* the pair leaves saturation and the gain ahead of the drivers falls, so
* their mismatch reaches the input. Hence lvt at a W/L of 81, so that they
* conduct at a lower da. At 3.5 by 0.5 um the shift sigma at fast was
* 4.9 mV. The gate is most of the integrating capacitance and sets the
* decision time at 0.35 V and slow, so the area stays near what it was.
* Each is drawn as four fingers in common centroid with its partner's.
xdrva1 sa   da   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrva2 sa   da   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrva3 sa   da   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrva4 sa   da   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrvb1 sb   db   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrvb2 sb   db   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrvb3 sb   db   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38
xdrvb4 sb   db   foot vss sky130_fd_pr__nfet_01v8_lvt w=3.05 l=0.15 ad=0.8845 as=0.50325 pd=6.68 ps=3.38

* The drivers' footer is open in reset and is fully on from vdig while the
* comparator evaluates. With it the decision at slow took 60 ns less and the
* gain ahead of the drivers at 0.35 V rose from 5.2 to 7.3 (drivers at 10.5
* by 0.15 um, fast and 0.75 V), so the drivers could grow.
xfoot foot clk  vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* Cross-coupled NMOS are lvt and short for regeneration at slow and 0.75 V.
* Behind the drivers' gain their mismatch matters little: a 10 mV offset of
* one of them moves the shift by 0.7 mV at fast and 0.75 V.
xlna  xa   xb   sa   vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlnb  xb   xa   sb   vss sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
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

xlpa  xa   xb   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xlpb  xb   xa   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58

* Precharge is gated by clk at vdig levels, so it opens before the tail
* turns on. Minimum regular devices keep the mismatch of their channel
* charge, which lands on xa and xb at turn-off, small.
xpra  xa   clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprb  xb   clk  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Outputs, low in reset
* ----------------------------------------------------------------------------
* Narrow lvt pull-ups, since their gates load xa and xb: at 0.84 by 1 um
* they held the decision back by 23 ns at slow. Each is off with vdd across
* it in reset, and at L of 0.35 um each leaked 140 nA at fast and 70 C.
xopp  outp xb   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42
xopn  outp xb   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xonp  outn xa   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7  ad=0.122 as=0.122 pd=1.42 ps=1.42
xonn  outn xa   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
