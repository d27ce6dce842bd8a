* =============================================================================
* purif_opamp.spice  Three-stage nested-Miller op-amp
* =============================================================================
* ibias sources 40 uA (FM) or 5 uA (AM) into purif_bias. Every current below
* scales with it.

.subckt purif_opamp inp inn out ibias vdda vss

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* PMOS unit of 40 uA at 10u/0.5u
xbias_p    ibias  ibias  vdda   vdda   sg13_hv_pmos  w=10u  l=0.5u  ng=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
xbias_pn   nbias  ibias  vdda   vdda   sg13_hv_pmos  w=10u  l=0.5u  ng=2  as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
xbias_n    nbias  nbias  vss    vss    sg13_hv_nmos  w=16u  l=1u    ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u

* Tails, five units each. Tail 2 runs at about 0.3 V of VDS, so it is wide
* and at low overdrive.
xtail1     tail1  nbias  vss    vss    sg13_hv_nmos  w=80u  l=1u    ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u
xtail2     tail2  ibias  vdda   vdda   sg13_hv_pmos  w=50u  l=0.5u  ng=10 as=11p   ad=9.5p  ps=64.4u  pd=53.8u

* Replica of v1, at the stage-1 load density (4.8u/12u for 40 uA/100 uA)
xrep_n     vrep   nbias  vss    vss    sg13_hv_nmos  w=16u  l=1u    ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrep_p     vrep   vrep   vdda   vdda   sg13_hv_pmos  w=4.8u l=0.5u  ng=1  as=1.632p ad=1.632p ps=10.28u pd=10.28u

* -----------------------------------------------------------------------------
* Stage 1
* -----------------------------------------------------------------------------
* v1 sits on the inp side, so v1 falls when inp rises. The load runs near
* 0.35 V of overdrive to leave VDS for tail 2.
xin_p      v1     inp    tail1  vss    sg13_hv_nmos  w=30u  l=0.45u ng=6  as=7.2p  ad=5.7p  ps=42.88u pd=32.28u
xin_n      d1     inn    tail1  vss    sg13_hv_nmos  w=30u  l=0.45u ng=6  as=7.2p  ad=5.7p  ps=42.88u pd=32.28u
xload1_d   d1     d1     vdda   vdda   sg13_hv_pmos  w=12u  l=0.5u  ng=2  as=4.08p ad=2.28p ps=25.36u pd=12.76u
xload1_o   v1     d1     vdda   vdda   sg13_hv_pmos  w=12u  l=0.5u  ng=2  as=4.08p ad=2.28p ps=25.36u pd=12.76u

* -----------------------------------------------------------------------------
* Stage 2
* -----------------------------------------------------------------------------
* Non-inverting: v2 is taken on the replica side. The pair sits in its own
* n-well tied to tail2 and runs near weak inversion for headroom.
xpair2_a   d2     v1     tail2  tail2  sg13_hv_pmos  w=40u  l=0.4u  ng=8  as=9.1p  ad=7.6p  ps=53.64u pd=43.04u
xpair2_b   v2     vrep   tail2  tail2  sg13_hv_pmos  w=40u  l=0.4u  ng=8  as=9.1p  ad=7.6p  ps=53.64u pd=43.04u
xload2_d   d2     d2     vss    vss    sg13_hv_nmos  w=8u   l=0.45u ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u
xload2_o   v2     d2     vss    vss    sg13_hv_nmos  w=8u   l=0.45u ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u

* -----------------------------------------------------------------------------
* Output stage
* -----------------------------------------------------------------------------
* Both devices are ten times their stage load, so each carries 1 mA in FM.
xout_n     out    v2     vss    vss    sg13_hv_nmos  w=80u  l=0.45u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xout_p     out    v1     vdda   vdda   sg13_hv_pmos  w=120u l=0.5u  ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u

* -----------------------------------------------------------------------------
* Nested Miller loops
* -----------------------------------------------------------------------------
* The dominant line is gm1/Cm1: 1.25 mS over 0.73 pF crosses 0 dB near
* 270 MHz, so each integrator settles well within a 10 ns phase. Cm1 of
* 1.18 pF put it at 157 MHz, which the feedforward shelf hid by moving the
* 0 dB crossing out to 300 MHz (design notes, limit cycle). Cm2 0.66 pF and
* Rz 1.2 and 1.6 kohm (4.5 and 6 squares of rppd) hold 55 degrees in AM,
* where 1/gm of every stage is eight times larger.
* The bottom plates face out, the low-impedance node.
xrm1       v1     cm1    vss           rppd          w=2u   l=9u
xcm1       cm1    out                  cap_cmim      w=22u  l=22u
xrm2       v2     cm2    vss           rppd          w=2u   l=12u
xcm2       cm2    out                  cap_cmim      w=21u  l=21u

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
xwire_v1   v1     vss                  cparasitic    c=10f
xwire_v2   v2     vss                  cparasitic    c=10f
xwire_out  out    vss                  cparasitic    c=20f
xplate_cm1 out    vss                  cparasitic    c=5f
xplate_cm2 out    vss                  cparasitic    c=4f

.ends purif_opamp
