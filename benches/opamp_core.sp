* =============================================================================
* opamp_core.sp  Drawn op-amp core open loop into 2 pF, FM and AM
* =============================================================================

* -----------------------------------------------------------------------------
* Supply through the filter's vdda network
* -----------------------------------------------------------------------------
.include cells/purif_vdda.spice

* The drop across the two rppd bars follows the corner, and the second op-amp
* draws its share as it does in the filter.
vsup   vdd    0      dc {vdd}
xvdda  vdd    vdda   0      purif_vdda
vsense vdda   vddop  0

vcm    cmsrc  0      {vdd/2}
rcm    cmsrc  vcmop  100

* -----------------------------------------------------------------------------
* Bias pins
* -----------------------------------------------------------------------------
* ibias sources current, so each pin gets a sink. The 1 Mohm source impedance
* hangs on 1 uF: DC current stays exact and the corner is far below the sweep.
iib1   ib1    0      dc 40u
rib1   ib1    rb1    1meg
cbk1   rb1    0      1u
cib1   ib1    0      0.5p
iib2   ib2    0      dc 40u
rib2   ib2    rb2    1meg
cbk2   rb2    0      1u
cib2   ib2    0      0.5p

* -----------------------------------------------------------------------------
* Device under test and the filter's other op-amp
* -----------------------------------------------------------------------------
xopamp vcmop  inn    out    ib1    vddop  0      purif_opamp
cload  out    0      2p
xother vcmop  out2   out2   ib2    vdda   0      purif_opamp
cload2 out2   0      2p

* Open-loop drive. The inductor closes the loop at DC and the capacitor injects
* the test signal, both with corners far below the 1 Hz start of the sweep.
lloop  out    inn    1meg
cinj   inn    drive  1
vdrive drive  0      dc 0 ac 1

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Quiescent point, FM
* -----------------------------------------------------------------------------
op
let vdda_fm = v(vdda)
let iq = 1e3 * i(vsense)
if (vdda_fm > 1) & (vdda_fm < 4)
  echo "vdda_fm_v = $&vdda_fm"
end
if (iq > 0) & (iq < 100)
  echo "iq_fm_ma = $&iq"
end
* Input offset, since the inductor closes the loop at DC
let offset = 1e3 * (v(out) - v(vcmop))
if abs(offset) < 100
  echo "offset_fm_mv = $&offset"
end

* -----------------------------------------------------------------------------
* FM open loop
* -----------------------------------------------------------------------------
ac dec 40 1 10g
let gain = -v(out) / v(inn)
let gmag = db(gain)
let gph = 180 / pi * cph(gain)
let g0 = gmag[0]
if (g0 > 0) & (g0 < 200)
  echo "gain_db = $&g0"
end
.include benches/opamp_crossing.spice
if (ugf_mhz > 0.01) & (ugf_mhz < 1e4)
  echo "ugf_fm_mhz = $&ugf_mhz"
  if (pm_deg > -180) & (pm_deg < 180)
    echo "pm_fm_deg = $&pm_deg"
  end
end

* -----------------------------------------------------------------------------
* AM open loop
* -----------------------------------------------------------------------------
* The range pin cuts both op-amps' bias by eight.
alter iib1 dc=5u
alter iib2 dc=5u
op
let vdda_am = v(vdda)
if (vdda_am > 1) & (vdda_am < 4)
  echo "vdda_am_v = $&vdda_am"
end
ac dec 40 1 10g
let gain = -v(out) / v(inn)
let gmag = db(gain)
let gph = 180 / pi * cph(gain)
.include benches/opamp_crossing.spice
if (ugf_mhz > 0.01) & (ugf_mhz < 1e4)
  echo "ugf_am_mhz = $&ugf_mhz"
  if (pm_deg > -180) & (pm_deg < 180)
    echo "pm_am_deg = $&pm_deg"
  end
end
.endc

.end
