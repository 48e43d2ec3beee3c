* =============================================================================
* dac_driver.spice  --  bottom-plate inverter between vrefp and vrefn
* =============================================================================
.subckt dac_driver a y vrefp vrefn vss

* restore
* Low threshold because its gate drive is only vrefp. It restores the plates
* while sampling alone, so it is kept narrow. The largest plate is b3 with
* 8 Cu, which at slow it brings to within 1 mV of vrefp in about 1.7 us of
* the 2.22 us sampling phase.
xup    y  a  vrefp  vrefp  sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35  ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* fall
* Minimum size. With a gate drive of vdig it is small beside the 1 kOhm
* reference path.
xdown  y  a  vrefn  vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
