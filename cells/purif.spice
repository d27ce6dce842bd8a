* =============================================================================
* purif.spice  Damped LDI switched-capacitor bandpass biquad
* =============================================================================
* Needs purif_caps.spice, purif_vdda.spice and the four leaf cells.
* Integrator 1 (A1) integrates in phase 2 and holds its output, the pin vout,
* in phase 1.
* Integrator 2 (A2) integrates in phase 1 and holds v2 in phase 2.

.subckt purif vdd vss vin vcm clk iref range vout

* -----------------------------------------------------------------------------
* Supply filters
* -----------------------------------------------------------------------------
* vdda for the op-amps and bias, vddsw for the clock generator and switches
Xvdda  vdd   vdda  vss  purif_vdda

* vddsw: 400 ohm into 200 pF for the clock generator and switch wells, pole
* at 2 MHz, so that the switch drivers' rail does not set the supply
* rejection. The 0.4 mA of clock drive drops about 0.15 V.
XRS1   vdd   vddsw vss  rppd w=5u l=7.6u
XCS1   vddsw vss   cap_cmim w=163u l=163u
XCS2   vddsw vss   cap_cmim w=163u l=163u
XCS3   vddsw vss   cap_cmim w=163u l=163u
XCS4   vddsw vss   cap_cmim w=163u l=163u
XCS5   vddsw vss   cap_cmim w=163u l=163u

* -----------------------------------------------------------------------------
* vcm network
* -----------------------------------------------------------------------------
* Switch references take the pin directly. 10 pF here settles a kick through
* the 100 ohm source in about 1 ns.
XCV1   vcm   vss   cap_cmim w=58u l=58u
XCV2   vcm   vss   cap_cmim w=58u l=58u
* op-amp + inputs through 1.25 kohm and 40 pF (50 ns). They do not take the
* pin itself, because A1's integrating current flows out of the pin for the
* whole phase. Each phase kicks the pin one way and the next phase back, so
* vcmf carries a small ripple between the phase ends, and the 40 pF holds
* the input pairs' own kick.
XRV1   vcm   vcmf  vss  rppd w=1u   l=4.6u
XCV4   vcmf  vss   cap_cmim w=163u l=163u

* -----------------------------------------------------------------------------
* Bias, clock and op-amps
* -----------------------------------------------------------------------------
Xbias  iref range ib1 ib2 vdda vss                      purif_bias
Xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddsw vss     purif_clockgen
XA1    vcmf vg1 vout ib1 vdda vss                       purif_opamp
XA2    vcmf vg2 v2 ib2 vdda vss                         purif_opamp

* -----------------------------------------------------------------------------
* Integrator 1
* -----------------------------------------------------------------------------
* Cin, Cf and Cq share their top plate x1, which meets vcm in phase 1 and the
* virtual ground in phase 2. Six unit switches reset x1, because whatever
* A2 still moves through Cf at release is charge against the 50 fF of Cq.
* Three carry it to the virtual ground.
XC1    vg1  vout vss  purif_c1
XCIN   x1   nin  vss  purif_cin
XCF    x1   nf   vss  purif_cf
XCQ    x1   nq   vss  purif_cq

XSIN1  vin  nin  p1  p1b  vddsw vss  purif_tgate
XSIN2  nin  vcm  p2  p2b  vddsw vss  purif_tgate
XSF1   v2   nf   p1  p1b  vddsw vss  purif_tgate
XSF2   nf   vcm  p2  p2b  vddsw vss  purif_tgate
XSQ1   vout nq   p2  p2b  vddsw vss  purif_tgate
XSQ2   nq   vcm  p1  p1b  vddsw vss  purif_tgate
XSX1A  x1   vcm  p1e p1eb vddsw vss  purif_tgate
XSX1B  x1   vcm  p1e p1eb vddsw vss  purif_tgate
XSX1C  x1   vcm  p1e p1eb vddsw vss  purif_tgate
XSX1D  x1   vcm  p1e p1eb vddsw vss  purif_tgate
XSX1E  x1   vcm  p1e p1eb vddsw vss  purif_tgate
XSX1F  x1   vcm  p1e p1eb vddsw vss  purif_tgate
XSG1A  x1   vg1  p2e p2eb vddsw vss  purif_tgate
XSG1B  x1   vg1  p2e p2eb vddsw vss  purif_tgate
XSG1C  x1   vg1  p2e p2eb vddsw vss  purif_tgate

* Swing clamp across C1. It keeps the loop out of the rail-to-rail limit
* cycle that clipped op-amps fall into after power-up. The bulk at vss raises the
* threshold by body effect, so the knee sits near 1 V from vcm (8 uA at 1.1 V
* at tt) and leakage at the rated 0.5 V is a few pA. The devices are small
* because their overlap capacitance adds to C1 and C2 and pulls f0 down.
XKP1   vout vout vg1  vss  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKN1   vg1  vg1  vout vss  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -----------------------------------------------------------------------------
* Integrator 2
* -----------------------------------------------------------------------------
XC2    vg2  v2   vss  purif_c2
XCB    x2   nb   vss  purif_cb

XSB1   vout nb   p1  p1b  vddsw vss  purif_tgate
XSB2   nb   vcm  p2  p2b  vddsw vss  purif_tgate
XSX2   x2   vg2  p1e p1eb vddsw vss  purif_tgate
XSG2   x2   vcm  p2e p2eb vddsw vss  purif_tgate

* Swing clamp across C2, as for C1
XKP2   v2   v2   vg2  vss  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKN2   vg2  vg2  v2   vss  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
XWG1   vg1  vss  cparasitic c=40f
XWG2   vg2  vss  cparasitic c=40f
XWX1   x1   vss  cparasitic c=60f
XWX2   x2   vss  cparasitic c=40f
XWVO   vout vss  cparasitic c=60f
XWV2   v2   vss  cparasitic c=50f
XWIN   nin  vss  cparasitic c=20f
XWF    nf   vss  cparasitic c=20f
XWQ    nq   vss  cparasitic c=10f
XWB    nb   vss  cparasitic c=20f
XWVC   vcm  vss  cparasitic c=80f

.ends purif
