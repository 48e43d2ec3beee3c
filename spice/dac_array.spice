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

* No top-up on t. The comparator input in reset (about 10 fF), the switch
* diffusion, the extracted wiring of t and the route estimate of sar_core
* already give t more than Cu/16 (18.75 fF), and with a 1.15 um top-up of
* MIM the end-transition error at fast reached -0.37 LSB.

.ends
