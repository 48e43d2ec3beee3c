* =============================================================================
* dac_driver.spice  --  bottom-plate inverter between vrefp and vrefn
* =============================================================================
.subckt dac_driver a y vrefp vrefn vss

* restore
* lvt, since its gate drive is only vrefp. At 6 um an up plate sees about
* 3.6 kOhm at tt against a fallen plate's 2.3 kOhm, so the comparator's kick
* moves both top plates nearly alike (0.55 um gave 39 kOhm and turned last
* decisions at fast). Costs about 17 fF of gate, 8 nW of drive at tt.
xup    y  a  vrefp  vrefp  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35  ad=1.74  as=1.74  pd=12.58 ps=12.58

* fall
* Minimum size. With a gate drive of vdig it is small beside the 1 kOhm
* reference path.
xdown  y  a  vrefn  vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
