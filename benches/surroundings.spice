* =============================================================================
* surroundings.spice  Receiver logic and next-section load for benches
* =============================================================================

* -----------------------------------------------------------------------------
* Receiver logic on the shared supply
* -----------------------------------------------------------------------------
* Eight clocked inverters, each into 1 pF, draw about 1 mA at 42.8 MHz in
* sharp pulses through the supply's 1 ohm and 2 nH.
.subckt logic_aggressor vdd vss clk
XB1   clkb clk  vss vss sg13_hv_nmos w=4u  l=0.6u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XB2   clkb clk  vdd vdd sg13_hv_pmos w=8u  l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
XN1   o1   clkb vss vss sg13_hv_nmos w=6u  l=0.6u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XP1   o1   clkb vdd vdd sg13_hv_pmos w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XN2   o2   clkb vss vss sg13_hv_nmos w=6u  l=0.6u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XP2   o2   clkb vdd vdd sg13_hv_pmos w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XN3   o3   clkb vss vss sg13_hv_nmos w=6u  l=0.6u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XP3   o3   clkb vdd vdd sg13_hv_pmos w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XN4   o4   clkb vss vss sg13_hv_nmos w=6u  l=0.6u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XP4   o4   clkb vdd vdd sg13_hv_pmos w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XN5   o5   o1   vss vss sg13_hv_nmos w=6u  l=0.6u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XP5   o5   o1   vdd vdd sg13_hv_pmos w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XN6   o6   o2   vss vss sg13_hv_nmos w=6u  l=0.6u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XP6   o6   o2   vdd vdd sg13_hv_pmos w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XN7   o7   o3   vss vss sg13_hv_nmos w=6u  l=0.6u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XP7   o7   o3   vdd vdd sg13_hv_pmos w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
XN8   o8   o4   vss vss sg13_hv_nmos w=6u  l=0.6u as=1.8p ad=1.8p ps=12.6u pd=12.6u
XP8   o8   o4   vdd vdd sg13_hv_pmos w=12u l=0.5u as=3.6p ad=3.6p ps=24.6u pd=24.6u
CL1   o1   vss  1p
CL2   o2   vss  1p
CL3   o3   vss  1p
CL4   o4   vss  1p
CL5   o5   vss  1p
CL6   o6   vss  1p
CL7   o7   vss  1p
CL8   o8   vss  1p
.ends logic_aggressor

* -----------------------------------------------------------------------------
* Next section's input sampling network
* -----------------------------------------------------------------------------
* A copy of the input branch of a second section: its own clock generator,
* a 28-unit Cin and four unit switches. The far plate returns to vcm in both
* phases, standing in for the second section's virtual ground.
.subckt next_stage vin clk vcm vdd vss
RSW   vdd   vddsw 400
CSW   vddsw vss   200p
Xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddsw vss  purif_clockgen
XCIN  xin  nin  vss  purif_cin
XS1   vin  nin  p1  p1b  vddsw vss  purif_tgate
XS2   nin  vcm  p2  p2b  vddsw vss  purif_tgate
XS3   xin  vcm  p1e p1eb vddsw vss  purif_tgate
XS4   xin  vcm  p2e p2eb vddsw vss  purif_tgate
XW1   nin  vss  cparasitic c=20f
XW2   xin  vss  cparasitic c=30f
.ends next_stage
