* =============================================================================
* pins.sp  Clock and range thresholds, iref pin voltage
* =============================================================================
.include cells/purif_vdda.spice

* -----------------------------------------------------------------------------
* Supplies as in the filter
* -----------------------------------------------------------------------------
vsup   vdd    0      dc {vdd}
xvdda  vdd    vdda   0      purif_vdda
xrsw   vdd    vddsw  0      rppd     w=5u  l=7.6u
vcm    cm     0      dc {vdd/2}

* -----------------------------------------------------------------------------
* Clock generator, input swept
* -----------------------------------------------------------------------------
vclk   clk    0      dc 0
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddsw 0 purif_clockgen

* -----------------------------------------------------------------------------
* Bias into both op-amps, range swept
* -----------------------------------------------------------------------------
iref   0      iref   dc 20u
riref  iref   0      1g
ciref  iref   0      0.5p
vrange range  0      dc {vdd}
xbias  iref   range  ib1   ib2    vdda   0  purif_bias
vib1   ib1o   ib1    dc 0
xa1    cm     out1   out1  ib1o   vdda   0  purif_opamp
xa2    cm     out2   out2  ib2    vdda   0  purif_opamp

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Operating point, FM
* -----------------------------------------------------------------------------
op
let iref_v = v(iref)
let supply = v(vdd)
let ib_fm = i(vib1)
let half_sw = v(vddsw) / 2
if (iref_v > 0) & (iref_v < 4)
  echo "iref_pin_v = $&iref_v"
end
* Later sweeps open plots of their own, so the levels travel as variables
set supply = "$&supply"
set ib_fm = "$&ib_fm"
set half_sw = "$&half_sw"

* -----------------------------------------------------------------------------
* Clock input threshold
* -----------------------------------------------------------------------------
* The input inverter's output crosses half of vddsw
dc vclk 0 3.6 0.002
let supply = $supply
let half_sw = $half_sw
let crossing = 0
let k = 1
while k < length(v(clk))
  if (v(xclock.clkb)[k] <= half_sw) & (v(xclock.clkb)[k-1] > half_sw) & (crossing = 0)
    let frac = (v(xclock.clkb)[k-1] - half_sw) / (v(xclock.clkb)[k-1] - v(xclock.clkb)[k])
    let crossing = v(clk)[k-1] + frac * (v(clk)[k] - v(clk)[k-1])
  end
  let k = k + 1
end
if (crossing > 0) & (crossing < supply)
  echo "clk_threshold_v = $&crossing"
end

* -----------------------------------------------------------------------------
* Range levels
* -----------------------------------------------------------------------------
* Lowest level that gives the FM bias within 1%, highest that keeps the AM
* bias within 1%
dc vrange 0 3.6 0.002
let supply = $supply
let ib_fm = $ib_fm
let ib = i(vib1)
let ib_am = ib[0]
let fm_level = 0
let am_level = 0
let k = 1
while k < length(ib)
  if (ib[k] >= 0.99 * ib_fm) & (ib[k-1] < 0.99 * ib_fm) & (fm_level = 0)
    let fm_level = v(range)[k]
  end
  if (ib[k] > 1.01 * ib_am) & (ib[k-1] <= 1.01 * ib_am) & (am_level = 0)
    let am_level = v(range)[k-1]
  end
  let k = k + 1
end
let ib_fm_ua = 1e6 * ib_fm
let ib_am_ua = 1e6 * ib_am
if (ib_fm_ua > 1) & (ib_fm_ua < 200) & (ib_am_ua > 0.1) & (ib_am_ua < 50)
  echo "ib_fm_ua = $&ib_fm_ua"
  echo "ib_am_ua = $&ib_am_ua"
end
if (fm_level > 0) & (fm_level < supply)
  echo "range_fm_min_v = $&fm_level"
end
if (am_level > 0) & (am_level < supply)
  echo "range_am_max_v = $&am_level"
end
.endc

.end
