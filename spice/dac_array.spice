* =============================================================================
* dac_array.spice  --  split MIM capacitor array, 3 + 4 bits
* =============================================================================
* Units are 300 fF (12.1 um square) because Cu/16 must also hold the
* comparator input pair. Each is its own instance, so that it draws its own
* mismatch.
.subckt dac_array t x b6 b5 b4 b3 b2 b1 b0 vss

* MSB sub-array on t
xu6a   t  b6   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu6b   t  b6   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu6c   t  b6   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu6d   t  b6   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu5a   t  b5   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu5b   t  b5   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu4a   t  b4   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* bridge
xbridge  t  x  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* LSB sub-array on x, no terminating unit
xu3a   x  b3   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu3b   x  b3   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu3c   x  b3   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu3d   x  b3   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu3e   x  b3   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu3f   x  b3   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu3g   x  b3   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu3h   x  b3   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu2a   x  b2   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu2b   x  b2   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu2c   x  b2   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu2d   x  b2   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu1a   x  b1   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu1b   x  b1   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xu0a   x  b0   sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* top-plate top-up
* 3.5 fF. With the comparator input in reset (about 8 fF), the switch
* diffusion (0.4 fF), the extracted wiring of t (about 7 fF) and the route
* estimate of sar_core (1.7 fF) it brings t to about 20.5 fF, 9 % above
* Cu/16 (18.75 fF). Resize it here and in the drawing whenever the
* comparator input or the wiring of t changes.
xtopup t  vss  sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15

.ends
