Khusar adc_sweep: 37 inputs in quarter-LSB steps around mid-scale
* =============================================================================
* adc_sweep.sp  --  codes and code widths of a mid-scale sweep
* =============================================================================
.include $ROOT/benches/adc_fixture.spice

* -----------------------------------------------------------------------------
* Stimulus values
* -----------------------------------------------------------------------------
* Input k is (k - 18)/4 LSB, from -4.5 to +4.5 LSB. Every fourth input sits on
* an ideal code edge, so the comparator offset decides those.
.param step = {0.25*lsb}
.param v0  = {-18*step}
.param v1  = {-17*step}
.param v2  = {-16*step}
.param v3  = {-15*step}
.param v4  = {-14*step}
.param v5  = {-13*step}
.param v6  = {-12*step}
.param v7  = {-11*step}
.param v8  = {-10*step}
.param v9  = { -9*step}
.param v10 = { -8*step}
.param v11 = { -7*step}
.param v12 = { -6*step}
.param v13 = { -5*step}
.param v14 = { -4*step}
.param v15 = { -3*step}
.param v16 = { -2*step}
.param v17 = { -1*step}
.param v18 = {  0*step}
.param v19 = {  1*step}
.param v20 = {  2*step}
.param v21 = {  3*step}
.param v22 = {  4*step}
.param v23 = {  5*step}
.param v24 = {  6*step}
.param v25 = {  7*step}
.param v26 = {  8*step}
.param v27 = {  9*step}
.param v28 = { 10*step}
.param v29 = { 11*step}
.param v30 = { 12*step}
.param v31 = { 13*step}
.param v32 = { 14*step}
.param v33 = { 15*step}
.param v34 = { 16*step}
.param v35 = { 17*step}
.param v36 = { 18*step}

* Conversion k samples at edge 2.5 + 9k periods; its successor's input is
* applied a quarter period after the fourth edge of its hold.
.param tc0  = {(2.5 + 9*0  + 4.25)*period}
.param tc1  = {(2.5 + 9*1  + 4.25)*period}
.param tc2  = {(2.5 + 9*2  + 4.25)*period}
.param tc3  = {(2.5 + 9*3  + 4.25)*period}
.param tc4  = {(2.5 + 9*4  + 4.25)*period}
.param tc5  = {(2.5 + 9*5  + 4.25)*period}
.param tc6  = {(2.5 + 9*6  + 4.25)*period}
.param tc7  = {(2.5 + 9*7  + 4.25)*period}
.param tc8  = {(2.5 + 9*8  + 4.25)*period}
.param tc9  = {(2.5 + 9*9  + 4.25)*period}
.param tc10 = {(2.5 + 9*10 + 4.25)*period}
.param tc11 = {(2.5 + 9*11 + 4.25)*period}
.param tc12 = {(2.5 + 9*12 + 4.25)*period}
.param tc13 = {(2.5 + 9*13 + 4.25)*period}
.param tc14 = {(2.5 + 9*14 + 4.25)*period}
.param tc15 = {(2.5 + 9*15 + 4.25)*period}
.param tc16 = {(2.5 + 9*16 + 4.25)*period}
.param tc17 = {(2.5 + 9*17 + 4.25)*period}
.param tc18 = {(2.5 + 9*18 + 4.25)*period}
.param tc19 = {(2.5 + 9*19 + 4.25)*period}
.param tc20 = {(2.5 + 9*20 + 4.25)*period}
.param tc21 = {(2.5 + 9*21 + 4.25)*period}
.param tc22 = {(2.5 + 9*22 + 4.25)*period}
.param tc23 = {(2.5 + 9*23 + 4.25)*period}
.param tc24 = {(2.5 + 9*24 + 4.25)*period}
.param tc25 = {(2.5 + 9*25 + 4.25)*period}
.param tc26 = {(2.5 + 9*26 + 4.25)*period}
.param tc27 = {(2.5 + 9*27 + 4.25)*period}
.param tc28 = {(2.5 + 9*28 + 4.25)*period}
.param tc29 = {(2.5 + 9*29 + 4.25)*period}
.param tc30 = {(2.5 + 9*30 + 4.25)*period}
.param tc31 = {(2.5 + 9*31 + 4.25)*period}
.param tc32 = {(2.5 + 9*32 + 4.25)*period}
.param tc33 = {(2.5 + 9*33 + 4.25)*period}
.param tc34 = {(2.5 + 9*34 + 4.25)*period}
.param tc35 = {(2.5 + 9*35 + 4.25)*period}

* -----------------------------------------------------------------------------
* Differential input
* -----------------------------------------------------------------------------
vinp inp_src 0 pwl(0 {vcm+v0/2}
+ {tc0} {vcm+v0/2} {tc0+tedge} {vcm+v1/2}  {tc1} {vcm+v1/2} {tc1+tedge} {vcm+v2/2}
+ {tc2} {vcm+v2/2} {tc2+tedge} {vcm+v3/2}  {tc3} {vcm+v3/2} {tc3+tedge} {vcm+v4/2}
+ {tc4} {vcm+v4/2} {tc4+tedge} {vcm+v5/2}  {tc5} {vcm+v5/2} {tc5+tedge} {vcm+v6/2}
+ {tc6} {vcm+v6/2} {tc6+tedge} {vcm+v7/2}  {tc7} {vcm+v7/2} {tc7+tedge} {vcm+v8/2}
+ {tc8} {vcm+v8/2} {tc8+tedge} {vcm+v9/2}  {tc9} {vcm+v9/2} {tc9+tedge} {vcm+v10/2}
+ {tc10} {vcm+v10/2} {tc10+tedge} {vcm+v11/2}  {tc11} {vcm+v11/2} {tc11+tedge} {vcm+v12/2}
+ {tc12} {vcm+v12/2} {tc12+tedge} {vcm+v13/2}  {tc13} {vcm+v13/2} {tc13+tedge} {vcm+v14/2}
+ {tc14} {vcm+v14/2} {tc14+tedge} {vcm+v15/2}  {tc15} {vcm+v15/2} {tc15+tedge} {vcm+v16/2}
+ {tc16} {vcm+v16/2} {tc16+tedge} {vcm+v17/2}  {tc17} {vcm+v17/2} {tc17+tedge} {vcm+v18/2}
+ {tc18} {vcm+v18/2} {tc18+tedge} {vcm+v19/2}  {tc19} {vcm+v19/2} {tc19+tedge} {vcm+v20/2}
+ {tc20} {vcm+v20/2} {tc20+tedge} {vcm+v21/2}  {tc21} {vcm+v21/2} {tc21+tedge} {vcm+v22/2}
+ {tc22} {vcm+v22/2} {tc22+tedge} {vcm+v23/2}  {tc23} {vcm+v23/2} {tc23+tedge} {vcm+v24/2}
+ {tc24} {vcm+v24/2} {tc24+tedge} {vcm+v25/2}  {tc25} {vcm+v25/2} {tc25+tedge} {vcm+v26/2}
+ {tc26} {vcm+v26/2} {tc26+tedge} {vcm+v27/2}  {tc27} {vcm+v27/2} {tc27+tedge} {vcm+v28/2}
+ {tc28} {vcm+v28/2} {tc28+tedge} {vcm+v29/2}  {tc29} {vcm+v29/2} {tc29+tedge} {vcm+v30/2}
+ {tc30} {vcm+v30/2} {tc30+tedge} {vcm+v31/2}  {tc31} {vcm+v31/2} {tc31+tedge} {vcm+v32/2}
+ {tc32} {vcm+v32/2} {tc32+tedge} {vcm+v33/2}  {tc33} {vcm+v33/2} {tc33+tedge} {vcm+v34/2}
+ {tc34} {vcm+v34/2} {tc34+tedge} {vcm+v35/2}  {tc35} {vcm+v35/2} {tc35+tedge} {vcm+v36/2})
vinn inn_src 0 pwl(0 {vcm-v0/2}
+ {tc0} {vcm-v0/2} {tc0+tedge} {vcm-v1/2}  {tc1} {vcm-v1/2} {tc1+tedge} {vcm-v2/2}
+ {tc2} {vcm-v2/2} {tc2+tedge} {vcm-v3/2}  {tc3} {vcm-v3/2} {tc3+tedge} {vcm-v4/2}
+ {tc4} {vcm-v4/2} {tc4+tedge} {vcm-v5/2}  {tc5} {vcm-v5/2} {tc5+tedge} {vcm-v6/2}
+ {tc6} {vcm-v6/2} {tc6+tedge} {vcm-v7/2}  {tc7} {vcm-v7/2} {tc7+tedge} {vcm-v8/2}
+ {tc8} {vcm-v8/2} {tc8+tedge} {vcm-v9/2}  {tc9} {vcm-v9/2} {tc9+tedge} {vcm-v10/2}
+ {tc10} {vcm-v10/2} {tc10+tedge} {vcm-v11/2}  {tc11} {vcm-v11/2} {tc11+tedge} {vcm-v12/2}
+ {tc12} {vcm-v12/2} {tc12+tedge} {vcm-v13/2}  {tc13} {vcm-v13/2} {tc13+tedge} {vcm-v14/2}
+ {tc14} {vcm-v14/2} {tc14+tedge} {vcm-v15/2}  {tc15} {vcm-v15/2} {tc15+tedge} {vcm-v16/2}
+ {tc16} {vcm-v16/2} {tc16+tedge} {vcm-v17/2}  {tc17} {vcm-v17/2} {tc17+tedge} {vcm-v18/2}
+ {tc18} {vcm-v18/2} {tc18+tedge} {vcm-v19/2}  {tc19} {vcm-v19/2} {tc19+tedge} {vcm-v20/2}
+ {tc20} {vcm-v20/2} {tc20+tedge} {vcm-v21/2}  {tc21} {vcm-v21/2} {tc21+tedge} {vcm-v22/2}
+ {tc22} {vcm-v22/2} {tc22+tedge} {vcm-v23/2}  {tc23} {vcm-v23/2} {tc23+tedge} {vcm-v24/2}
+ {tc24} {vcm-v24/2} {tc24+tedge} {vcm-v25/2}  {tc25} {vcm-v25/2} {tc25+tedge} {vcm-v26/2}
+ {tc26} {vcm-v26/2} {tc26+tedge} {vcm-v27/2}  {tc27} {vcm-v27/2} {tc27+tedge} {vcm-v28/2}
+ {tc28} {vcm-v28/2} {tc28+tedge} {vcm-v29/2}  {tc29} {vcm-v29/2} {tc29+tedge} {vcm-v30/2}
+ {tc30} {vcm-v30/2} {tc30+tedge} {vcm-v31/2}  {tc31} {vcm-v31/2} {tc31+tedge} {vcm-v32/2}
+ {tc32} {vcm-v32/2} {tc32+tedge} {vcm-v33/2}  {tc33} {vcm-v33/2} {tc33+tedge} {vcm-v34/2}
+ {tc34} {vcm-v34/2} {tc34+tedge} {vcm-v35/2}  {tc35} {vcm-v35/2} {tc35+tedge} {vcm-v36/2})

.control
save v(clk) v(start) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdig)

if @vtight[dc] > 0.5
  option reltol=1e-5
end

* -----------------------------------------------------------------------------
* Run and inputs
* -----------------------------------------------------------------------------
let tclk        = 1/450e3
let lsb         = 2*@vref[dc]/256
let conversions = 37
let inputs      = (vector(conversions) - 18)*0.25*lsb
let tstop       = (2.5 + 9*conversions + 1.25)*tclk
tran 20n $&tstop

* -----------------------------------------------------------------------------
* Logic waveforms for the code width post script
* -----------------------------------------------------------------------------
let half = v(vdig)[0]/2
echo "period $&tclk" > adc_inputs.txt
echo "threshold $&half" >> adc_inputs.txt
echo "lsb $&lsb" >> adc_inputs.txt
let k = 0
while k < conversions
  let level = inputs[k]
  echo "input $&level" >> adc_inputs.txt
  let k = k + 1
end

* Times are written to 17 significant digits, which tell every pair of
* doubles apart. At the default 9, two steps of this run printed alike.
set numdgt=16
set wr_singlescale
set wr_vecnames
wrdata adc_logic.txt v(clk) v(start) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
