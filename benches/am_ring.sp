* =============================================================================
* am_ring.sp  AM step-response ring of the whole filter
* =============================================================================
.include cells/purif_caps.spice
.include cells/purif_vdda.spice
.include cells/purif.spice
.include benches/surroundings.spice
.include benches/start.spice

* -----------------------------------------------------------------------------
* Stimulus timing
* -----------------------------------------------------------------------------
* From the settled start the supply power is read over the 8 clock periods
* before the step, and the ring over 35 samples after it.
.param fclk  = 1.82meg
.param tclk  = {1/fclk}
.param tstep = 5u
.param tstop = 25.4u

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
Vclk    clks  0     PULSE(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
Rclk    clks  clkp  50
Iref    0     irefp 20u
Rref    irefp 0     1g
Cref    irefp 0     0.5p
Vrange  rngs  0     0
Rrange  rngs  rngp  1k
Vcm     vcms  0     {vdd/2}
Rcm     vcms  vcmp  100
Vstep   vins  vcms  PWL(0 0 {tstep} 0 {tstep+1n} 50m)
Rin     vins  vinp  330

* -----------------------------------------------------------------------------
* Filter and its load
* -----------------------------------------------------------------------------
Xdut    vddpin 0 vinp vcmp clkp irefp rngp vout  purif
Xnext   vout clkp vcmp vddn 0                    next_stage

* reltol 3e-4 and KLU as in fm_ring. The largest step stays at 5 ns: at 20 ns,
* or at a reltol of 1e-3, the run stopped on the supply inductor with a time
* step too small.
.option reltol=3e-4 klu

.control
set num_threads=1
save v(vout) v(vins) v(vcms) v(xdut.p1) v(vddpin) i(vsense)
tran 1n 25.4u 0 5n
set wr_singlescale
set wr_vecnames
let vstep = v(vins) - v(vcms)
wrdata ring.dat v(vout) vstep v(xdut.p1) v(vddpin) i(vsense)
.endc
.end
