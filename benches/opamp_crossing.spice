* =============================================================================
* opamp_crossing.spice  First 0 dB crossing of an open-loop sweep
* =============================================================================
* Control lines, included inside .control after an ac sweep that set gmag
* (dB) and gph (deg). Sets ugf_mhz and pm_deg, log-interpolated, or leaves
* ugf_mhz at 0 when the gain never falls through 0 dB.
let ugf_mhz = 0
let pm_deg = 0
let k = 1
while k < length(gmag)
  if (gmag[k] <= 0) & (gmag[k-1] > 0) & (ugf_mhz = 0)
    let frac = gmag[k-1] / (gmag[k-1] - gmag[k])
    let ugf_mhz = 1e-6 * real(frequency[k-1]) * (real(frequency[k]) / real(frequency[k-1]))^frac
    let pm_deg = 180 + gph[k-1] + frac * (gph[k] - gph[k-1])
  end
  let k = k + 1
end
