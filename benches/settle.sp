* =============================================================================
* settle.sp  Integrator settling and x1 release in the running filter
* =============================================================================
.include cells/purif_caps.spice
.include cells/purif_vdda.spice
.include cells/purif.spice
.include benches/surroundings.spice
.include benches/start.spice

* -----------------------------------------------------------------------------
* Stimulus timing
* -----------------------------------------------------------------------------
* The 100 mV step rings both integrators through steps of either sign and
* up to about 0.5 V, which the post script regresses the residues on.
.param fclk  = 42.8meg
.param tclk  = {1/fclk}
.param tstep = 0.15u
.param tstop = 0.75u
.param step  = 100m

* -----------------------------------------------------------------------------
* Supply, shared with the receiver logic
* -----------------------------------------------------------------------------
Vsupply vbat  0     {vdd}
Rsupply vbat  vrl   1
Lsupply vrl   vddn  2n
Xlogic  vddn  0     clks logic_aggressor
Vsense  vddn  vddpin 0

* -----------------------------------------------------------------------------
* Inputs through their source impedances
* -----------------------------------------------------------------------------
Vclk    clks  0     PULSE(0 {vdd} 0 0.3n 0.3n {tclk/2-0.3n} {tclk})
Rclk    clks  clkp  50
Iref    0     irefp 20u
Rref    irefp 0     1g
Cref    irefp 0     0.5p
Vrange  rngs  0     {vdd}
Rrange  rngs  rngp  1k
Vcm     vcms  0     {vdd/2}
Rcm     vcms  vcmp  100
Vstep   vins  vcms  PWL(0 0 {tstep} 0 {tstep+1n} {step})
Rin     vins  vinp  330

* -----------------------------------------------------------------------------
* Filter and its load
* -----------------------------------------------------------------------------
Xdut    vddpin 0 vinp vcmp clkp irefp rngp vout  purif
Xnext   vout clkp vcmp vddn 0                    next_stage

* KLU factors the whole filter's matrix several times faster than the default
* solver at ss_cold, with the same time points and iterations.
.option klu

.control
set num_threads=1
save v(vout) v(xdut.vg1) v(xdut.v2) v(xdut.vg2) v(xdut.x1) v(vcmp) v(xdut.p1e) v(xdut.p2e) v(vins) v(vcms)
tran 0.05n 0.75u 0 0.25n
set wr_singlescale
set wr_vecnames
let vstep = v(vins) - v(vcms)
wrdata settle.dat v(vout) v(xdut.vg1) v(xdut.v2) v(xdut.vg2) v(xdut.x1) v(vcmp) v(xdut.p1e) v(xdut.p2e) vstep
.endc
.end
