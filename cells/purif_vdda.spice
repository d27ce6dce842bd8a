* =============================================================================
* purif_vdda.spice  RC filter of the op-amp supply
* =============================================================================
* 68 ohm into 670 pF: pole at 3.5 MHz, about 10 dB at 10.7 MHz. Its drop,
* 0.39 V at the slow corners, comes out of out_p's headroom. The op-amps and
* bias draw 5.6 mA at tt and 5.9 mA at ff_cold, 0.28 and 0.29 mA/um in each
* of the two 10 um rppd bars.
.subckt purif_vdda vdd vdda vss
XRA1   vdd   vdda  vss  rppd     w=10u  l=5.1u
XRA2   vdd   vdda  vss  rppd     w=10u  l=5.1u
XCA1   vdda  vss   cap_cmim w=211u l=211u
XCA2   vdda  vss   cap_cmim w=211u l=211u
XCA3   vdda  vss   cap_cmim w=211u l=211u
XCA4   vdda  vss   cap_cmim w=211u l=211u
XCA5   vdda  vss   cap_cmim w=211u l=211u
XCA6   vdda  vss   cap_cmim w=211u l=211u
XCA7   vdda  vss   cap_cmim w=211u l=211u
XCA8   vdda  vss   cap_cmim w=211u l=211u
XCA9   vdda  vss   cap_cmim w=211u l=211u
XCA10  vdda  vss   cap_cmim w=211u l=211u
.ends purif_vdda
