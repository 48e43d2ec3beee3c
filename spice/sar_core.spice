* =============================================================================
* sar_core.spice  --  analog core of the Khusar converter
* =============================================================================
.subckt sar_core vinp vinn vrefp vrefn vdd vshift vss smp cmp_clk
+ dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec

* sampling switches
xswitchp vinp tp xp vrefp smp vss sample_switch
xswitchn vinn tn xn vrefp smp vss sample_switch

* capacitor arrays
xarrayp tp xp bp6 bp5 bp4 bp3 bp2 bp1 bp0 vss dac_array
xarrayn tn xn bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss dac_array

* plate drivers, P side
xdriverp6 dp6 bp6 vrefp vrefn vss dac_driver
xdriverp5 dp5 bp5 vrefp vrefn vss dac_driver
xdriverp4 dp4 bp4 vrefp vrefn vss dac_driver
xdriverp3 dp3 bp3 vrefp vrefn vss dac_driver
xdriverp2 dp2 bp2 vrefp vrefn vss dac_driver
xdriverp1 dp1 bp1 vrefp vrefn vss dac_driver
xdriverp0 dp0 bp0 vrefp vrefn vss dac_driver

* plate drivers, N side
xdrivern6 dn6 bn6 vrefp vrefn vss dac_driver
xdrivern5 dn5 bn5 vrefp vrefn vss dac_driver
xdrivern4 dn4 bn4 vrefp vrefn vss dac_driver
xdrivern3 dn3 bn3 vrefp vrefn vss dac_driver
xdrivern2 dn2 bn2 vrefp vrefn vss dac_driver
xdrivern1 dn1 bn1 vrefp vrefn vss dac_driver
xdrivern0 dn0 bn0 vrefp vrefn vss dac_driver

* comparator and level shifter
* The level shifter has a supply pin of its own at the vdig level, so that
* its current is counted with the analog power.
xcomparator tp tn cmp_clk outp outn vdd vss comparator
xshifter outp outn dec vshift vss level_shifter

* routes between the arrays, switches, drivers and comparator
xroutes tp tn xp xn bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss
+ core_routes

* wire load estimates between blocks
cwire_outp outp vss 2f
cwire_outn outn vss 2f
cwire_dec  dec  vss 3f
cwire_refp vrefp vss 20f
cwire_refn vrefn vss 20f
.ends sar_core

* -----------------------------------------------------------------------------
* Array routes
* -----------------------------------------------------------------------------
* Wire load estimates until a drawn top level replaces them, from the kit's
* extraction rules for minimum-width wire over field. The two arrays are
* taken to face each other across the channel that holds the switches and
* the comparator. Every fF on t moves the end-transition error by about
* -0.05 LSB, and t carries no MIM top-up to take such a change back, so
* dac_weights is rerun whenever these estimates change.
.subckt core_routes tp tn xp xn bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss

* top plates, 20 um of met3 from the t exit to the switch and comparator
croute_tp  tp  vss 1.7f
croute_tn  tn  vss 1.7f

* LSB nodes, 45 um of met5 from the x exit to the reset switch
croute_xp  xp  vss 4f
croute_xn  xn  vss 4f

* bottom plates, 20 um of met3 from the drivers at the array edge
croute_bp6 bp6 vss 1.7f
croute_bp5 bp5 vss 1.7f
croute_bp4 bp4 vss 1.7f
croute_bp3 bp3 vss 1.7f
croute_bp2 bp2 vss 1.7f
croute_bp1 bp1 vss 1.7f
croute_bp0 bp0 vss 1.7f
croute_bn6 bn6 vss 1.7f
croute_bn5 bn5 vss 1.7f
croute_bn4 bn4 vss 1.7f
croute_bn3 bn3 vss 1.7f
croute_bn2 bn2 vss 1.7f
croute_bn1 bn1 vss 1.7f
croute_bn0 bn0 vss 1.7f
.ends core_routes
