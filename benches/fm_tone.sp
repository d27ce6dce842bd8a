* =============================================================================
* fm_tone.sp  FM signal gain and supply rejection at 10.7 MHz
* =============================================================================
.include cells/purif_caps.spice
.include cells/purif_vdda.spice
.include cells/purif.spice
.include benches/surroundings.spice
.include benches/start.spice

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* Both runs carry the same tone on vin and the supply ripple in opposite
* signs, from the settled start. Their half sum holds the signal and their
* half difference the supply response, without the clock's own start-up
* ring. At the rated level the filter's centre moves with the tone's
* envelope while it builds up, and the readings settle over microseconds,
* so the fit window (tfit, given to tone_post.py) opens at 1.1 us and a
* second fit checks each reading two ring time constants later. The 188
* samples leave that later fit the 81 that separate tone and ring at Q 28.
* The records are too long for the sign-off's CPU time, so the bench runs
* in the tone and level records (make tone, make level).
.param fclk   = 42.8meg
.param tclk   = {1/fclk}
.param ftone  = 10.7meg
.param tfit   = 1.1u
.param tstop  = 5.5u
.csparam tstop = {tstop}
.param signal = 25m
.param ripple = 10m

* -----------------------------------------------------------------------------
* Supply, shared with the receiver logic
* -----------------------------------------------------------------------------
Vsupply vbat  0     {vdd}
Vripple vrip  vbat  SIN(0 {ripple} {ftone})
Rsupply vrip  vrl   1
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
Vtone   vins  vcms  SIN(0 {signal} {ftone})
Rin     vins  vinp  330

* -----------------------------------------------------------------------------
* Filter and its load
* -----------------------------------------------------------------------------
Xdut    vddpin 0 vinp vcmp clkp irefp rngp vout  purif
Xnext   vout clkp vcmp vddn 0                    next_stage

* The 0.5 ns step limit is kept for the simulation's sake, not the fit's: at
* 2 ns the supply response moved by 2.4% (tt, 2.2 us records), although the
* run took only 2% fewer points, because the switch edges set the step.
* reltol 3e-4 moved the supply rejection at tt by +0.32 dB and the gain by
* -0.02 dB against 1e-4, for a third less run time. At 1e-3 the two runs'
* own integration errors left 3.4% of the supply record unexplained. KLU
* factors the matrix several times faster than the default solver at
* ss_cold, with the same time points and iterations.
.option reltol=3e-4 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vinp) v(vddpin) v(xdut.p1) v(xdut.v2)
tran 0.1n $&tstop 0 0.5n
wrdata tone_plus.dat v(vout) v(vinp) v(vddpin) v(xdut.p1) v(xdut.v2)
alterparam ripple = -10m
reset
save v(vout) v(vinp) v(vddpin) v(xdut.p1) v(xdut.v2)
tran 0.1n $&tstop 0 0.5n
wrdata tone_minus.dat v(vout) v(vinp) v(vddpin) v(xdut.p1) v(xdut.v2)
.endc
.end
