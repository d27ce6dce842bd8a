* =============================================================================
* model_step.sp  Integrator steps of both op-amps, for the model
* =============================================================================
.include cells/purif_caps.spice
.include benches/opamp_supply.spice

* -----------------------------------------------------------------------------
* Bottom-plate steps
* -----------------------------------------------------------------------------
* A small step, then a large one back past vcm for the slew rate. A1's output
* moves by -(Cin + Cf)/(C1 + Cq) of each, 0.1 V and then 0.93 V.
.param tsmall = 100n
.param tlarge = 250n
.param vsmall = 0.042
.param vlarge = -0.35
vstep  nstep  inp    PWL(0 0 {tsmall} 0 {tsmall+0.5n} {vsmall} {tlarge} {vsmall} {tlarge+0.5n} {vlarge})

* -----------------------------------------------------------------------------
* Integrator 1, as in phase 2
* -----------------------------------------------------------------------------
* The filter's own switches, held on at the supply: x1 joins vg1 through three
* units, Cq's plate meets v1, and Cin and Cf step from their vcm side. The
* 1 Gohm sets the DC level and leaks 0.01% in 400 ns.
xa1    inp    vg1    v1     ib1    vddop  0  purif_opamp
xc1    vg1    v1     0      purif_c1
xcq    x1     nq     0      purif_cq
xcin   x1     nin    0      purif_cin
xcf    x1     nf     0      purif_cf
xsg1a  x1     vg1    sup    0      sup    0  purif_tgate
xsg1b  x1     vg1    sup    0      sup    0  purif_tgate
xsg1c  x1     vg1    sup    0      sup    0  purif_tgate
xsq1   v1     nq     sup    0      sup    0  purif_tgate
xsin2  nin    nstep  sup    0      sup    0  purif_tgate
xsf2   nf     nstep  sup    0      sup    0  purif_tgate
rdc1   vg1    v1     1g

* Wire loads as in the filter
xwg1   vg1    0      cparasitic c=40f
xwx1   x1     0      cparasitic c=60f
xwv1   v1     0      cparasitic c=60f
xwin   nin    0      cparasitic c=20f
xwf    nf     0      cparasitic c=20f
xwq    nq     0      cparasitic c=10f

* -----------------------------------------------------------------------------
* Integrator 2, as in phase 1
* -----------------------------------------------------------------------------
* v2 also drives Cf through its switch, with Cf's top plate held at vcm by
* the six x1 reset units
xa2    inp    vg2    v2     ib2    vdda   0  purif_opamp
xc2    vg2    v2     0      purif_c2
xcb    x2     nb     0      purif_cb
xsx2   x2     vg2    sup    0      sup    0  purif_tgate
xsb1   nstep  nb     sup    0      sup    0  purif_tgate
rdc2   vg2    v2     1g
xcfl   xl     nl     0      purif_cf
xsf1   v2     nl     sup    0      sup    0  purif_tgate
xsx1a  xl     inp    sup    0      sup    0  purif_tgate
xsx1b  xl     inp    sup    0      sup    0  purif_tgate
xsx1c  xl     inp    sup    0      sup    0  purif_tgate
xsx1d  xl     inp    sup    0      sup    0  purif_tgate
xsx1e  xl     inp    sup    0      sup    0  purif_tgate
xsx1f  xl     inp    sup    0      sup    0  purif_tgate

* Wire loads as in the filter
xwg2   vg2    0      cparasitic c=40f
xwx2   x2     0      cparasitic c=40f
xwv2   v2     0      cparasitic c=50f
xwb    nb     0      cparasitic c=20f

.control
set num_threads=1
save v(v1) v(v2) v(nstep) v(inp)
tran 0.02n 400n 0 0.02n
set wr_singlescale
set wr_vecnames
let drive = v(nstep) - v(inp)
wrdata step.dat v(v1) v(v2) drive
.endc
.end
