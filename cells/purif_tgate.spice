* =============================================================================
* purif_tgate.spice  Unit transmission-gate switch with dummy
* =============================================================================
.subckt purif_tgate a b on onb vddsw vss

* -----------------------------------------------------------------------------
* Switch
* -----------------------------------------------------------------------------
* Minimum length is safe here because the channel never sees the full rail
* while it conducts. Sized for Ron below 570 ohm at ss, 3.0 V, -20 C over
* vcm +- 0.5 V, where body effect leaves both devices little overdrive.
xmn      a  on   b  vss    sg13_hv_nmos  w=8u   l=0.45u  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
xmp      a  onb  b  vddsw  sg13_hv_pmos  w=24u  l=0.40u  as=8.16p  ad=8.16p  ps=48.68u  pd=48.68u

* -----------------------------------------------------------------------------
* Half-size dummy at b
* -----------------------------------------------------------------------------
* Clocked in antiphase so that it absorbs the channel charge dumped into b
* when the switch opens.
xmn_dum  b  onb  b  vss    sg13_hv_nmos  w=4u   l=0.45u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmp_dum  b  on   b  vddsw  sg13_hv_pmos  w=12u  l=0.40u  as=4.08p  ad=4.08p  ps=24.68u  pd=24.68u

.ends purif_tgate
