* =============================================================================
* opamp_supply.spice  Op-amp bench supply, references and bias
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------
.include cells/purif_vdda.spice

* vdda through the filter's two rppd bars and 670 pF, with the second op-amp
* drawing its share, so that the level follows the corner as in the filter
vsup   sup    0      dc {vdd} ac 0
xvdda  sup    vdda   0      purif_vdda
vsense vdda   vddop  0
vcm    cmsrc  0      {vdd/2}
rcm    cmsrc  inp    100

* Reference current with its source impedance
iref   0      iref   20u
riref  iref   0      1g
ciref  iref   0      0.5p

* Range level, high selects FM
vrange rsrc   0      {vdd}
rrange rsrc   range  1k

* Bias block, ib1 and ib2
xbias  iref   range  ib1   ib2    vdda   0  purif_bias
