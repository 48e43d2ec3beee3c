* =============================================================================
* sample_switch.spice  --  top-plate sampling switch and LSB node reset
* =============================================================================
.subckt sample_switch vin t x vrefp smp vss

* top plate
* Kept at 0.25 um2 of gate: the channel charge left on t differs between the
* sides by the input, and a longer device would turn that into gain error.
xtrack  t  smp vin   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LSB node reset
* Long for low leakage, because x swings from 0 to 0.7 V against vrefp in
* hold. Twice the minimum width, because at slow its source and drain end at
* vrefp with body effect, and at 0.42 um it took 1.48 us of the 2.22 us
* sampling phase to bring the 4.8 pF of x up from 0 V.
xreset  x  smp vrefp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends
