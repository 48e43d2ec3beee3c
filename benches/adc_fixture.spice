* =============================================================================
* adc_fixture.spice  --  supplies, clocks and loads around sar_adc
* =============================================================================
* The deck that includes this file drives inp_src and inn_src. The floating
* top plates carry their charge over every conversion, and at reltol 1e-3 the
* solver's error on them decided the MSB at ff, 0.75 V, 70 C. At 1e-4 the
* codes equal those of a 1e-5 run, which tight=1 selects.
.include $ROOT/spice/sar_core.spice
.include $ROOT/spice/sar_adc.spice
.model sar_logic_cosim d_cosim simulation="$ROOT/build/cosim/sar_logic.so"
.options reltol=1e-4

.param period = {1/450k}
.param lsb    = {2*vref/256}
.param vcm    = {vref/2}
.param tedge  = 2n
.param tight  = 0

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
* The level shifter (vshift), the kit buffers inside the macro (vdig) and the
* bench's own buffers (vbench) are fed apart, so that each current is read on
* its own.
vdd     vdd      0 {vdd}
vdig    vdig     0 {vdig}
vshift  vshift   0 {vdig}
vbench  vbench   0 {vdig}
vref    vref_in  0 {vref}
rrefp   vref_in  vrefp 1k
vrefgnd vrefn_in 0 0
rrefn   vrefn_in vrefn 1k
vss     vss      0 0
vtight  tight    0 {tight}
rtight  tight    0 1meg

* -----------------------------------------------------------------------------
* Differential input through 1 kOhm
* -----------------------------------------------------------------------------
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* -----------------------------------------------------------------------------
* Clock, reset and start through kit buffers
* -----------------------------------------------------------------------------
* start is seen at the rising edge at 2.5 periods, which is edge 0 of the
* first conversion. Conversion k samples at 2.5 + 9k periods.
vclk   clk_src   0 pulse(0 {vdig} {0.5*period} {tedge} {tedge} {0.5*period-tedge} {period})
vrst   rst_src   0 pwl(0 0 {1.2*period} 0 {1.2*period+tedge} {vdig})
vstart start_src 0 pwl(0 0 {2.1*period} 0 {2.1*period+tedge} {vdig})
xbufclk   clk_src   vss vss vbench vbench clk   sky130_fd_sc_hd__buf_2
xbufrst   rst_src   vss vss vbench vbench rst_n sky130_fd_sc_hd__buf_2
xbufstart start_src vss vss vbench vbench start sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Converter and output loads
* -----------------------------------------------------------------------------
xadc vinp vinn vrefp vrefn vdd vdig vshift vss clk rst_n start
+ d7 d6 d5 d4 d3 d2 d1 d0 eoc sar_adc
cd7  d7  0 5f
cd6  d6  0 5f
cd5  d5  0 5f
cd4  d4  0 5f
cd3  d3  0 5f
cd2  d2  0 5f
cd1  d1  0 5f
cd0  d0  0 5f
ceoc eoc 0 5f
