* =============================================================================
* powerup.sp  FM power-up of the whole filter from the supply ramp
* =============================================================================
.include cells/purif_caps.spice
.include cells/purif_vdda.spice
.include cells/purif.spice
.include benches/surroundings.spice

* -----------------------------------------------------------------------------
* Stimulus timing
* -----------------------------------------------------------------------------
* Every source starts from zero with the clock already running. tstop is 1.5
* us in the sign-off. The power-up record outside it runs the same deck to 7
* us (make powerup).
.param fclk  = 42.8meg
.param tclk  = {1/fclk}
.param tramp = 200n
.param tstop = 1.5u
.csparam tstop = {tstop}

* -----------------------------------------------------------------------------
* Supply, shared with the receiver logic
* -----------------------------------------------------------------------------
Vsupply vbat  0     PWL(0 0 {tramp} {vdd})
Rsupply vbat  vrl   1
Lsupply vrl   vddn  2n
Xlogic  vddn  0     clks logic_aggressor
Vsense  vddn  vddpin 0

* -----------------------------------------------------------------------------
* Inputs through their source impedances
* -----------------------------------------------------------------------------
Vclk    clks  0     PULSE(0 {vdd} 0 0.3n 0.3n {tclk/2-0.3n} {tclk})
Rclk    clks  clkp  50
Iref    0     irefp PWL(0 0 {tramp} 20u)
Rref    irefp 0     1g
Cref    irefp 0     0.5p
Vrange  rngs  0     PWL(0 0 {tramp} {vdd})
Rrange  rngs  rngp  1k
Vcm     vcms  0     PWL(0 0 {tramp} {vdd/2})
Rcm     vcms  vcmp  100
Rin     vcms  vinp  330

* -----------------------------------------------------------------------------
* Filter and its load
* -----------------------------------------------------------------------------
Xdut    vddpin 0 vinp vcmp clkp irefp rngp vout  purif
Xnext   vout clkp vcmp vddn 0                    next_stage

.option reltol=3e-4 klu

.control
set num_threads=1
save v(vout) v(vcms) v(xdut.p1) v(vddpin)
tran 0.1n $&tstop 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vout) v(vcms) v(xdut.p1) v(vddpin)
.endc
.end
