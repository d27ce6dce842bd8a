* =============================================================================
* fm_ring.sp  FM step-response ring of the whole filter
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
* before the step, and the ring over 30 samples after it.
.param fclk  = 42.8meg
.param tclk  = {1/fclk}
.param tstep = 0.25u
.param tstop = 1.0u
.csparam tstop = {tstop}
.param step  = 50m
.param iref  = 20u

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
Iref    0     irefp {iref}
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

* A reltol of 3e-4 moves f0 by 0.01% and Q by 0.15% against the
* configuration's 1e-4 and saves a third of the run. KLU factors the matrix
* several times faster than the default solver at ss_cold, with the same time
* points and iterations.
.option reltol=3e-4 klu

.control
set num_threads=1
save v(vout) v(vins) v(vcms) v(xdut.p1) v(vddpin) i(vsense) @rcm[i]
save v(xdut.vddsw) v(xdut.p1b) v(xdut.p1e) v(xdut.p1eb) v(xdut.p2) v(xdut.p2b) v(xdut.p2e) v(xdut.p2eb)
tran 0.1n $&tstop 0 0.5n
set wr_singlescale
set wr_vecnames
let vstep = v(vins) - v(vcms)
wrdata ring.dat v(vout) vstep v(xdut.p1) v(vddpin) i(vsense)

* vcm pin current, mean and RMS about it, over the 0.187 us (eight clock
* periods) before the step
let window = (time ge 0.06u) & (time le 0.247u)
let charge = integ(@rcm[i] * window)
let icm_mean = charge[length(charge) - 1] / 0.187u
let spread = integ((@rcm[i] - icm_mean)^2 * window)
let icm_rms = sqrt(spread[length(spread) - 1] / 0.187u)
let icm_mean_ua = 1e6 * icm_mean
let icm_rms_ua = 1e6 * icm_rms
if (abs(icm_mean_ua) < 1e4) & (icm_rms_ua > 0) & (icm_rms_ua < 1e5)
  echo "vcm_mean_ua = $&icm_mean_ua"
  echo "vcm_rms_ua = $&icm_rms_ua"
end

* Clock-generator gate stress
* The phases stand for every rail-to-rail gate on vddsw. An NMOS gate sees the
* phase itself, a PMOS gate sees how far the phase falls below vddsw.
let stress = vecmax(v(xdut.vddsw))
foreach node p1 p1b p1e p1eb p2 p2b p2e p2eb
  let level_high = vecmax(v(xdut.$node))
  let level_low = vecmax(v(xdut.vddsw) - v(xdut.$node))
  if level_high > stress
    let stress = level_high
  end
  if level_low > stress
    let stress = level_low
  end
end
if (stress > 0) & (stress < 10)
  echo "vgs_peak_v = $&stress"
end
.endc
.end
