* =============================================================================
* opamp_ac.sp  Op-amp open-loop response into 2 pF, FM and AM
* =============================================================================
.include benches/opamp_supply.spice
.include benches/opamp_open_loop.spice

* out_p copy for its saturation voltage, which the extraction's renumbered
* devices do not give. It sees out_p's three node voltages from its own
* sources and loads nothing.
eps    probe_s 0     vddop 0       1
epg    probe_g 0     xopamp.v1 0   1
epd    probe_d 0     out   0       1
xprobe probe_d probe_g probe_s probe_s sg13_hv_pmos w=240u l=0.5u ng=40 as=49.2p ad=45.6p ps=280.4u pd=255.2u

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
let vdda_level = v(vddop)
if (vdda_level > 1) & (vdda_level < 4)
  echo "vdda_v = $&vdda_level"
end

* Zero-resistor gate generators: drain of the v1 replica's sink and
* source-drain of the loop-2 gate source
let zero1_sink = v(xopamp.vzg1)
let zero2_source = v(vddop) - v(xopamp.vzg2)
if (zero1_sink > -1) & (zero1_sink < 4) & (zero2_source > -1) & (zero2_source < 4)
  echo "zero1_sink_fm_v = $&zero1_sink"
  echo "zero2_source_fm_v = $&zero2_source"
end

* -----------------------------------------------------------------------------
* out_p at A2's swing limit
* -----------------------------------------------------------------------------
* vout at vcm + 0.6 V, the a2_swing limit of 1.2 times the rated 0.5 V
alter vshift dc=0.6
op
let outp_margin = v(probe_s) - v(probe_d) - @n.xprobe.nsg13_hv_pmos[vdss]
if (outp_margin > -3) & (outp_margin < 3)
  echo "outp_margin_v = $&outp_margin"
end
alter vshift dc=0

* -----------------------------------------------------------------------------
* FM open loop
* -----------------------------------------------------------------------------
ac dec 40 1 10g
let gain = -v(out) / v(inn)
let gmag = db(gain)
let gph = 180 / pi * cph(gain)
set wr_singlescale
set wr_vecnames
wrdata open_loop_fm.dat gmag gph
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
* FM supply path at f0
* -----------------------------------------------------------------------------
* Differential gain, then the gain from vdda, at 10.7 MHz
ac lin 1 10.7e6 10.7e6
let adm_f0 = db(-v(out) / v(inn))
set adm_f0 = "$&adm_f0"

alter vdrive acmag=0
alter vsup acmag=1
ac lin 1 10.7e6 10.7e6
let psrr = $adm_f0 - db(v(out) / v(vddop))
if (psrr > -100) & (psrr < 200)
  echo "psrr_f0_db = $&psrr"
end
alter vsup acmag=0
alter vdrive acmag=1

* -----------------------------------------------------------------------------
* AM open loop
* -----------------------------------------------------------------------------
alter vrange dc=0
op
let zero1_sink = v(xopamp.vzg1)
let zero2_source = v(vddop) - v(xopamp.vzg2)
if (zero1_sink > -1) & (zero1_sink < 4) & (zero2_source > -1) & (zero2_source < 4)
  echo "zero1_sink_am_v = $&zero1_sink"
  echo "zero2_source_am_v = $&zero2_source"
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
