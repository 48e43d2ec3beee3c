* =============================================================================
* dac_driver.spice  --  bottom-plate inverter between vrefp and vrefn
* =============================================================================
.subckt dac_driver a y vrefp vrefn vss

* restore
* lvt, since its gate drive is only vrefp. At 4.4 um an up plate sees
* 4.9 kOhm at tt against a fallen plate's 2.3 kOhm (0.55 um gave 39 kOhm,
* and the comparator's kick then moved the floating side's top plate enough
* to turn last decisions at fast). Costs 12 fF of gate, about 14 nW of drive.
xup    y  a  vrefp  vrefp  sky130_fd_pr__pfet_01v8_lvt w=4.4  l=0.35  ad=1.276 as=1.276 pd=9.38 ps=9.38

* fall
* Minimum size. With a gate drive of vdig it is small beside the 1 kOhm
* reference path.
xdown  y  a  vrefn  vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
