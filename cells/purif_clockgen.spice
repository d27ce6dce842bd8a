* =============================================================================
* purif_clockgen.spice  Two-phase non-overlapping clock generator
* =============================================================================
* Every gate here swings rail to rail, so NMOS are at 0.6 um and PMOS at
* 0.5 um to stay inside the 3.3 V oxide rating's length condition.
.subckt purif_clockgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddsw vss

* -----------------------------------------------------------------------------
* Input buffer
* -----------------------------------------------------------------------------
xmn_inb    clkb   clk    vss    vss    sg13_hv_nmos  w=2u   l=0.6u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmp_inb    clkb   clk    vddsw  vddsw  sg13_hv_pmos  w=4u   l=0.5u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmn_ind    clkd   clkb   vss    vss    sg13_hv_nmos  w=2u   l=0.6u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmp_ind    clkd   clkb   vddsw  vddsw  sg13_hv_pmos  w=4u   l=0.5u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u

* -----------------------------------------------------------------------------
* Phase 1
* -----------------------------------------------------------------------------
* The NAND takes p2b straight from the phase 2 output pin, after the delay
* chain, so phase 1 can only start once the last phase 2 switch has opened.

* cross-coupled NAND
xmn_nand1a  nand1   clkd   stack1  vss    sg13_hv_nmos  w=4u   l=0.6u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmn_nand1b  stack1  p2b    vss     vss    sg13_hv_nmos  w=4u   l=0.6u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmp_nand1a  nand1   clkd   vddsw   vddsw  sg13_hv_pmos  w=3u   l=0.5u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xmp_nand1b  nand1   p2b    vddsw   vddsw  sg13_hv_pmos  w=3u   l=0.5u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u

* early pair
* The always-on pass gate stands in for one inverter delay, so the true and
* complement drivers switch together.
xmn_pass1e  nand1      vddsw   early1p  vss    sg13_hv_nmos  w=2u   l=0.6u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmp_pass1e  nand1      vss     early1p  vddsw  sg13_hv_pmos  w=2u   l=0.5u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmn_inv1e   early1n    nand1   vss      vss    sg13_hv_nmos  w=3u   l=0.6u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xmp_inv1e   early1n    nand1   vddsw    vddsw  sg13_hv_pmos  w=6u   l=0.5u  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u

* lead delay
* The rppd in series varies less than the MOS delay around it, which keeps
* the lead inside its window from ff cold to ss hot. Phase 1's is longer
* because p1e carries seven switches to p2e's four.
xmn_dly1    delay1     nand1    vss      vss    sg13_hv_nmos  w=3u   l=0.6u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xmp_dly1    delay1     nand1    vddsw    vddsw  sg13_hv_pmos  w=6u   l=0.5u  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u
xr_dly1     delay1     delay1r  vss      rppd   w=0.5u  l=4.8u
xmn_late1   late1      delay1r  vss      vss    sg13_hv_nmos  w=6u   l=0.6u  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u
xmp_late1   late1      delay1r  vddsw    vddsw  sg13_hv_pmos  w=12u  l=0.5u  as=4.08p  ad=4.08p  ps=24.68u  pd=24.68u

* late pair
xmn_pass1l  late1      vddsw   late1p   vss    sg13_hv_nmos  w=2u   l=0.6u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmp_pass1l  late1      vss     late1p   vddsw  sg13_hv_pmos  w=2u   l=0.5u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmn_inv1l   late1n     late1   vss      vss    sg13_hv_nmos  w=3u   l=0.6u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xmp_inv1l   late1n     late1   vddsw    vddsw  sg13_hv_pmos  w=6u   l=0.5u  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u

* load match
* Gives late1 the same load as nand1, so both pairs see equal edges.
xmn_load1   load1      late1   vss      vss    sg13_hv_nmos  w=3u   l=0.6u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xmp_load1   load1      late1   vddsw    vddsw  sg13_hv_pmos  w=6u   l=0.5u  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u

* output drivers
* Each drives four unit switches and their dummies, p1e seven.
xmn_drv1e   p1e        early1p  vss    vss    sg13_hv_nmos  w=8u   l=0.6u  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
xmp_drv1e   p1e        early1p  vddsw  vddsw  sg13_hv_pmos  w=16u  l=0.5u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u
xmn_drv1eb  p1eb       early1n  vss    vss    sg13_hv_nmos  w=10u  l=0.6u  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u
xmp_drv1eb  p1eb       early1n  vddsw  vddsw  sg13_hv_pmos  w=16u  l=0.5u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u
xmn_drv1    p1         late1p   vss    vss    sg13_hv_nmos  w=8u   l=0.6u  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
xmp_drv1    p1         late1p   vddsw  vddsw  sg13_hv_pmos  w=16u  l=0.5u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u
xmn_drv1b   p1b        late1n   vss    vss    sg13_hv_nmos  w=10u  l=0.6u  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u
xmp_drv1b   p1b        late1n   vddsw  vddsw  sg13_hv_pmos  w=16u  l=0.5u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u

* -----------------------------------------------------------------------------
* Phase 2
* -----------------------------------------------------------------------------

* cross-coupled NAND
xmn_nand2a  nand2   clkb   stack2  vss    sg13_hv_nmos  w=4u   l=0.6u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmn_nand2b  stack2  p1b    vss     vss    sg13_hv_nmos  w=4u   l=0.6u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmp_nand2a  nand2   clkb   vddsw   vddsw  sg13_hv_pmos  w=3u   l=0.5u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xmp_nand2b  nand2   p1b    vddsw   vddsw  sg13_hv_pmos  w=3u   l=0.5u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u

* early pair
xmn_pass2e  nand2      vddsw   early2p  vss    sg13_hv_nmos  w=2u   l=0.6u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmp_pass2e  nand2      vss     early2p  vddsw  sg13_hv_pmos  w=2u   l=0.5u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmn_inv2e   early2n    nand2   vss      vss    sg13_hv_nmos  w=3u   l=0.6u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xmp_inv2e   early2n    nand2   vddsw    vddsw  sg13_hv_pmos  w=6u   l=0.5u  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u

* lead delay
xmn_dly2    delay2     nand2    vss      vss    sg13_hv_nmos  w=3u   l=0.6u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xmp_dly2    delay2     nand2    vddsw    vddsw  sg13_hv_pmos  w=6u   l=0.5u  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u
xr_dly2     delay2     delay2r  vss      rppd   w=0.5u  l=3u
xmn_late2   late2      delay2r  vss      vss    sg13_hv_nmos  w=6u   l=0.6u  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u
xmp_late2   late2      delay2r  vddsw    vddsw  sg13_hv_pmos  w=12u  l=0.5u  as=4.08p  ad=4.08p  ps=24.68u  pd=24.68u

* late pair
xmn_pass2l  late2      vddsw   late2p   vss    sg13_hv_nmos  w=2u   l=0.6u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmp_pass2l  late2      vss     late2p   vddsw  sg13_hv_pmos  w=2u   l=0.5u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmn_inv2l   late2n     late2   vss      vss    sg13_hv_nmos  w=3u   l=0.6u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xmp_inv2l   late2n     late2   vddsw    vddsw  sg13_hv_pmos  w=6u   l=0.5u  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u

* load match
xmn_load2   load2      late2   vss      vss    sg13_hv_nmos  w=3u   l=0.6u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xmp_load2   load2      late2   vddsw    vddsw  sg13_hv_pmos  w=6u   l=0.5u  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u

* output drivers
xmn_drv2e   p2e        early2p  vss    vss    sg13_hv_nmos  w=8u   l=0.6u  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
xmp_drv2e   p2e        early2p  vddsw  vddsw  sg13_hv_pmos  w=16u  l=0.5u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u
xmn_drv2eb  p2eb       early2n  vss    vss    sg13_hv_nmos  w=10u  l=0.6u  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u
xmp_drv2eb  p2eb       early2n  vddsw  vddsw  sg13_hv_pmos  w=16u  l=0.5u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u
xmn_drv2    p2         late2p   vss    vss    sg13_hv_nmos  w=8u   l=0.6u  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
xmp_drv2    p2         late2p   vddsw  vddsw  sg13_hv_pmos  w=16u  l=0.5u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u
xmn_drv2b   p2b        late2n   vss    vss    sg13_hv_nmos  w=10u  l=0.6u  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u
xmp_drv2b   p2b        late2n   vddsw  vddsw  sg13_hv_pmos  w=16u  l=0.5u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u

* -----------------------------------------------------------------------------
* Estimated wire load
* -----------------------------------------------------------------------------
xw_p1    p1    vss  cparasitic  c=20f
xw_p1b   p1b   vss  cparasitic  c=20f
xw_p1e   p1e   vss  cparasitic  c=20f
xw_p1eb  p1eb  vss  cparasitic  c=20f
xw_p2    p2    vss  cparasitic  c=20f
xw_p2b   p2b   vss  cparasitic  c=20f
xw_p2e   p2e   vss  cparasitic  c=20f
xw_p2eb  p2eb  vss  cparasitic  c=20f

.ends purif_clockgen
