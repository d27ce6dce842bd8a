* =============================================================================
* opamp_supply.spice  Op-amp bench supply, references and bias
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
* vdda through the filter's two rppd bars and 670 pF, with the second op-amp
* drawing its share, so that the level follows the corner as in the filter
vsup   sup    0      dc {vdd} ac 0
xra1   sup    vdda   0      rppd      w=10u  l=5.1u
xra2   sup    vdda   0      rppd      w=10u  l=5.1u
xca1   vdda   0      cap_cmim w=211u l=211u
xca2   vdda   0      cap_cmim w=211u l=211u
xca3   vdda   0      cap_cmim w=211u l=211u
xca4   vdda   0      cap_cmim w=211u l=211u
xca5   vdda   0      cap_cmim w=211u l=211u
xca6   vdda   0      cap_cmim w=211u l=211u
xca7   vdda   0      cap_cmim w=211u l=211u
xca8   vdda   0      cap_cmim w=211u l=211u
xca9   vdda   0      cap_cmim w=211u l=211u
xca10  vdda   0      cap_cmim w=211u l=211u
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

* Bias block, ib1 and ib2
xbias  iref   range  ib1   ib2    vdda   0  purif_bias
