* =============================================================================
* purif.spice  Damped LDI switched-capacitor bandpass biquad
* =============================================================================
* Needs purif_caps.spice and the four leaf cells.
* Integrator 1 (A1) integrates in phase 2 and holds v1 in phase 1. v1 is the
* output pin.
* Integrator 2 (A2) integrates in phase 1 and holds v2 in phase 2.

.subckt purif vdd vss vin vcm clk iref range v1

* -----------------------------------------------------------------------------
* Supply filters
* -----------------------------------------------------------------------------
* vdda: 68 ohm into 670 pF, pole at 3.5 MHz, about 10 dB at 10.7 MHz. The
* drop, 0.39 V at the slow corners, is out_p's headroom: at 75 ohm out_p kept
* only 0.097 V beyond saturation with A2 at its swing limit at ss_hot.
* Two rppd bars in parallel keep the current density near 0.1 mA/um.
XRA1   vdd   vdda  vss  rppd w=10u l=5.1u
XRA2   vdd   vdda  vss  rppd w=10u l=5.1u
XCA1   vdda  vss   cap_cmim w=211u l=211u
XCA2   vdda  vss   cap_cmim w=211u l=211u
XCA3   vdda  vss   cap_cmim w=211u l=211u
XCA4   vdda  vss   cap_cmim w=211u l=211u
XCA5   vdda  vss   cap_cmim w=211u l=211u
XCA6   vdda  vss   cap_cmim w=211u l=211u
XCA7   vdda  vss   cap_cmim w=211u l=211u
XCA8   vdda  vss   cap_cmim w=211u l=211u
XCA9   vdda  vss   cap_cmim w=211u l=211u
XCA10  vdda  vss   cap_cmim w=211u l=211u

* vddsw: 400 ohm into 200 pF for the clock generator and switch wells, pole
* at 2 MHz. With 100 ohm the switch drivers' rail was the larger supply path
* (16.8 dB of rejection on its own at tt, make psr-paths). The 0.4 mA of clock
* drive drops about 0.15 V.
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
* op-amp + inputs through 1.25 kohm and 40 pF (50 ns). Each phase kicks the
* pin one way and the next phase back, so vcmf carries a small ripple
* between the phase ends, and the 40 pF holds the input pairs' own kick. With 12.5 kohm and 4 pF the kick left a 43 ns
* tail of +0.75% after every A1 step. Taking the pin directly was worse,
* because A1's integrating current flows out of the pin for the whole
* phase, and a second section was too slow to start.
XRV1   vcm   vcmf  vss  rppd w=1u   l=4.6u
XCV4   vcmf  vss   cap_cmim w=163u l=163u

* -----------------------------------------------------------------------------
* Bias, clock and op-amps
* -----------------------------------------------------------------------------
Xbias  iref range ib1 ib2 vdda vss                      purif_bias
Xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddsw vss     purif_clockgen
XA1    vcmf vg1 v1 ib1 vdda vss                         purif_opamp
XA2    vcmf vg2 v2 ib2 vdda vss                         purif_opamp

* -----------------------------------------------------------------------------
* Integrator 1
* -----------------------------------------------------------------------------
* Cin, Cf and Cq share their top plate x1, which meets vcm in phase 1 and the
* virtual ground in phase 2. Six unit switches reset x1, because whatever
* A2 still moves through Cf at release is charge against the 50 fF of Cq.
* Three carry it to the virtual ground.
XC1    vg1  v1   vss  purif_c1
XCIN   x1   nin  vss  purif_cin
XCF    x1   nf   vss  purif_cf
XCQ    x1   nq   vss  purif_cq

XSIN1  vin  nin  p1  p1b  vddsw vss  purif_tgate
XSIN2  nin  vcm  p2  p2b  vddsw vss  purif_tgate
XSF1   v2   nf   p1  p1b  vddsw vss  purif_tgate
XSF2   nf   vcm  p2  p2b  vddsw vss  purif_tgate
XSQ1   v1   nq   p2  p2b  vddsw vss  purif_tgate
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

* Swing clamp across C1. Without it the loop locked into a rail-to-rail limit
* cycle after power-up, once the op-amps clipped. The bulk at vss raises the
* threshold by body effect, so the knee sits near 1 V from vcm (8 uA at 1.1 V
* at tt) and leakage at the rated 0.5 V is a few pA. The devices are small
* because their overlap capacitance adds to C1 and C2: at 4 um width they
* pulled f0 down by 0.5%.
XKP1   v1   v1   vg1  vss  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKN1   vg1  vg1  v1   vss  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -----------------------------------------------------------------------------
* Integrator 2
* -----------------------------------------------------------------------------
XC2    vg2  v2   vss  purif_c2
XCB    x2   nb   vss  purif_cb

XSB1   v1   nb   p1  p1b  vddsw vss  purif_tgate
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
XWV1   v1   vss  cparasitic c=60f
XWV2   v2   vss  cparasitic c=50f
XWIN   nin  vss  cparasitic c=20f
XWF    nf   vss  cparasitic c=20f
XWQ    nq   vss  cparasitic c=10f
XWB    nb   vss  cparasitic c=20f
XWVC   vcm  vss  cparasitic c=80f

.ends purif
