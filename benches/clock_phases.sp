* =============================================================================
* clock_phases.sp  Clock generator phases into the filter's switch load
* =============================================================================
.option num_threads=1

.param tclk = {1/42.8meg}

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------
* vddsw through the filter's own rppd and 200 pF, so that the drop follows
* the clock drive. The run starts from the drop that the filter sees (about
* 0.15 V), because the 80 ns filter would not settle in the record.
vsw    swsrc  0      {vdd}
xrsw   swsrc  vddsw  0      rppd     w=5u  l=7.6u
csw    vddsw  0      200p
.ic v(vddsw)={vdd-0.15}

* Start state, clock low: phase 2 on, phase 1 off. Without these nodesets
* the operating point at the cold corners failed gmin and source stepping
* and came only from ngspice's transient fallback.
.nodeset v(xclock.clkb)={vdd-0.15}  v(xclock.clkd)=0         v(xclock.stack1)=0
+        v(xclock.nand1)={vdd-0.15} v(xclock.early1p)={vdd-0.15} v(xclock.early1n)=0
+        v(xclock.delay1)=0         v(xclock.delay1r)=0         v(xclock.late1)={vdd-0.15}
+        v(xclock.late1p)={vdd-0.15} v(xclock.late1n)=0         v(xclock.load1)=0
+        v(xclock.nand2)=0          v(xclock.early2p)=0         v(xclock.early2n)={vdd-0.15}
+        v(xclock.delay2)={vdd-0.15} v(xclock.delay2r)={vdd-0.15} v(xclock.late2)=0
+        v(xclock.late2p)=0         v(xclock.late2n)={vdd-0.15} v(xclock.load2)={vdd-0.15}
+        v(p1)=0   v(p1b)={vdd-0.15}  v(p1e)=0   v(p1eb)={vdd-0.15}
+        v(p2)={vdd-0.15}  v(p2b)=0   v(p2e)={vdd-0.15}  v(p2eb)=0
vmid   midsrc 0      {vdd/2}
rmid   midsrc mid    100
cmid   mid    0      10p
vclk   clksrc 0      pulse(0 {vdd} 1n 0.3n 0.3n {tclk/2-0.3n} {tclk})
rclk   clksrc clk    50

* -----------------------------------------------------------------------------
* Clock generator
* -----------------------------------------------------------------------------
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddsw 0 purif_clockgen

* -----------------------------------------------------------------------------
* Switch load
* -----------------------------------------------------------------------------
* The filter's count on each phase: four on p1, p2 and p2e, seven on p1e
* (six x1 resets and A2's virtual ground). Both ends sit at mid so that the
* channel charge is present.
xs_p1_1   mid mid p1 p1b    vddsw 0 purif_tgate
xs_p1_2   mid mid p1 p1b    vddsw 0 purif_tgate
xs_p1_3   mid mid p1 p1b    vddsw 0 purif_tgate
xs_p1_4   mid mid p1 p1b    vddsw 0 purif_tgate
xs_p2_1   mid mid p2 p2b    vddsw 0 purif_tgate
xs_p2_2   mid mid p2 p2b    vddsw 0 purif_tgate
xs_p2_3   mid mid p2 p2b    vddsw 0 purif_tgate
xs_p2_4   mid mid p2 p2b    vddsw 0 purif_tgate
xs_p1e_1  mid mid p1e p1eb  vddsw 0 purif_tgate
xs_p1e_2  mid mid p1e p1eb  vddsw 0 purif_tgate
xs_p1e_3  mid mid p1e p1eb  vddsw 0 purif_tgate
xs_p1e_4  mid mid p1e p1eb  vddsw 0 purif_tgate
xs_p1e_5  mid mid p1e p1eb  vddsw 0 purif_tgate
xs_p1e_6  mid mid p1e p1eb  vddsw 0 purif_tgate
xs_p1e_7  mid mid p1e p1eb  vddsw 0 purif_tgate
xs_p2e_1  mid mid p2e p2eb  vddsw 0 purif_tgate
xs_p2e_2  mid mid p2e p2eb  vddsw 0 purif_tgate
xs_p2e_3  mid mid p2e p2eb  vddsw 0 purif_tgate
xs_p2e_4  mid mid p2e p2eb  vddsw 0 purif_tgate

* -----------------------------------------------------------------------------
* On-resistance probe
* -----------------------------------------------------------------------------
* One extra switch held on, with 100 uA forced through it into mid.
iron   0      ron_a  100u
xs_ron ron_a  mid    vddsw 0 vddsw 0 purif_tgate

* -----------------------------------------------------------------------------
* Run and figures
* -----------------------------------------------------------------------------
* Averages span the last six whole clock periods. They are integrated over a
* time window rather than taken with meas, which would print each result under
* a second name.
.control
set num_threads=1
save v(p1) v(p1e) v(p2) v(p2e) v(p1b) v(p1eb) v(p2b) v(p2eb) v(ron_a) v(mid) i(vsw)
tran 5p 234.645n 0 20p

let t_end = time[length(time) - 1]
let window = time ge 94.458n
let span = 234.645n - 94.458n
let iq_charge = integ(i(vsw) * window)
let ron_area = integ((v(ron_a) - v(mid)) * window)
let iq_avg = iq_charge[length(iq_charge) - 1] / span
let ron_drop = ron_area[length(ron_area) - 1] / span

if (t_end > 234.6n) & (iq_avg > -1) & (iq_avg < 0)
  let iq_ma = -iq_avg * 1e3
  echo "iq_clock_ma = $&iq_ma"
end
if (t_end > 234.6n) & (ron_drop > 0) & (ron_drop < 1)
  let ron_ohm = ron_drop / 100u
  echo "tgate_ron_ohm = $&ron_ohm"
end

set wr_singlescale
set wr_vecnames
wrdata phases.dat v(p1) v(p1e) v(p2) v(p2e) v(p1b) v(p1eb) v(p2b) v(p2eb)
.endc

.end
