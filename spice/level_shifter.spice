* ============================================================================
* level_shifter.spice  --  comparator decision to vdig, held
* ============================================================================
.subckt level_shifter a ab y vdig vss

* weak long loads, so that a 0.75 V gate wins against vdig of 1.95 V
xpq   q    qb   vdig vdig sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42
xpqb  qb   q    vdig vdig sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42 ps=1.42

* lvt pull-downs for drive from vdd levels at slow
xnq   q    a    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnqb  qb   ab   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* Keepers hold the low node while the comparator resets (both inputs low).
* A keeper conducts only while its own node is low, so it never opposes
* a pull-down.
xkq   q    qb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkqb  qb   q    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
* Minimum pull-up. q rises slowly through its long load, and the buffer
* conducts across vdig meanwhile; at 0.84 um it drew 1.3 nW more at tt.
xyp   y    q    vdig vdig sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xyn   y    q    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
