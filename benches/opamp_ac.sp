* =============================================================================
* opamp_ac.sp  Op-amp open-loop response into 2 pF, FM and AM
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
vsup   sup    0      dc {vdd-0.3} ac 0
rsup   sup    vdda   1
vsense vdda   vddop  0
vcm    cmsrc  0      {vdd/2}
rcm    cmsrc  inp    100

* Reference current with its source impedance
iref   0      iref   20u
riref  iref   0      1meg
ciref  iref   0      0.5p

* Range level, high selects FM
vrange rsrc   0      {vdd}
rrange rsrc   range  1k

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
* The second bias output idles on vdda
xbias  iref   range  ib1   vdda   vdda   0  purif_bias
xopamp inp    inn    out   ib1    vddop  0  purif_opamp
cload  out    0      2p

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
let iq = 1e3 * i(vsense)
if (iq > 0) & (iq < 100)
  echo "iq_ma = $&iq"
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
* First 0 dB crossing, log-interpolated
let ugf_fm_mhz = 0
let pm_fm = 0
let k = 1
while k < length(gmag)
  if (gmag[k] <= 0) & (gmag[k-1] > 0) & (ugf_fm_mhz = 0)
    let frac = gmag[k-1] / (gmag[k-1] - gmag[k])
    let ugf_fm_mhz = 1e-6 * real(frequency[k-1]) * (real(frequency[k]) / real(frequency[k-1]))^frac
    let pm_fm = 180 + gph[k-1] + frac * (gph[k] - gph[k-1])
  end
  let k = k + 1
end
if (ugf_fm_mhz > 0.01) & (ugf_fm_mhz < 1e4)
  echo "ugf_fm_mhz = $&ugf_fm_mhz"
  if (pm_fm > -180) & (pm_fm < 180)
    echo "pm_fm_deg = $&pm_fm"
  end
end

* -----------------------------------------------------------------------------
* FM supply path at f0
* -----------------------------------------------------------------------------
* Differential gain, then the vdda gain, at 10.7 MHz
ac lin 1 10.7e6 10.7e6
let adm_f0 = db(-v(out) / v(inn))
set adm_f0 = "$&adm_f0"

alter vdrive acmag=0
alter vsup acmag=1
ac lin 1 10.7e6 10.7e6
let psrr = $adm_f0 - db(v(out))
if (psrr > -100) & (psrr < 200)
  echo "psrr_f0_db = $&psrr"
end
alter vsup acmag=0
alter vdrive acmag=1

* -----------------------------------------------------------------------------
* AM open loop
* -----------------------------------------------------------------------------
alter vrange dc=0
ac dec 40 1 10g
let gain = -v(out) / v(inn)
let gmag = db(gain)
let gph = 180 / pi * cph(gain)
* First 0 dB crossing, log-interpolated
let ugf_am_mhz = 0
let pm_am = 0
let k = 1
while k < length(gmag)
  if (gmag[k] <= 0) & (gmag[k-1] > 0) & (ugf_am_mhz = 0)
    let frac = gmag[k-1] / (gmag[k-1] - gmag[k])
    let ugf_am_mhz = 1e-6 * real(frequency[k-1]) * (real(frequency[k]) / real(frequency[k-1]))^frac
    let pm_am = 180 + gph[k-1] + frac * (gph[k] - gph[k-1])
  end
  let k = k + 1
end
if (ugf_am_mhz > 0.01) & (ugf_am_mhz < 1e4)
  echo "ugf_am_mhz = $&ugf_am_mhz"
  if (pm_am > -180) & (pm_am < 180)
    echo "pm_am_deg = $&pm_am"
  end
end
.endc

.end
