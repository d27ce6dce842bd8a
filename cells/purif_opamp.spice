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

* Tail 1 is 7.5 units (300 uA), tail 2 five units (200 uA). Tail 2 runs at
* about 0.3 V of VDS, so it is wide and at low overdrive.
xtail1     tail1  nbias  vss    vss    sg13_hv_nmos  w=120u  l=1u    ng=15 as=26.4p ad=22.8p ps=150.6u pd=125.7u
xtail2     tail2  ibias  vdda   vdda   sg13_hv_pmos  w=50u  l=0.5u  ng=10 as=11p   ad=9.5p  ps=64.4u  pd=53.8u

* Replica of v1, at the stage-1 load density (4.8u/18u for 40 uA/150 uA)
xrep_n     vrep   nbias  vss    vss    sg13_hv_nmos  w=16u  l=1u    ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrep_p     vrep   vrep   vdda   vdda   sg13_hv_pmos  w=4.8u l=0.5u  ng=1  as=1.632p ad=1.632p ps=10.28u pd=10.28u

* -----------------------------------------------------------------------------
* Stage 1
* -----------------------------------------------------------------------------
* v1 sits on the inp side, so v1 falls when inp rises. The pair carries
* 150 uA a side for gm1, which sets the integrators' settling. The load runs
* near 0.35 V of overdrive to leave VDS for tail 2.
xin_p      v1     inp    tail1  vss    sg13_hv_nmos  w=45u  l=0.45u ng=9  as=10.8p  ad=8.55p  ps=64.32u pd=48.42u
xin_n      d1     inn    tail1  vss    sg13_hv_nmos  w=45u  l=0.45u ng=9  as=10.8p  ad=8.55p  ps=64.32u pd=48.42u
xload1_d   d1     d1     vdda   vdda   sg13_hv_pmos  w=18u  l=0.5u  ng=3  as=6.12p ad=3.42p ps=38.04u pd=19.14u
xload1_o   v1     d1     vdda   vdda   sg13_hv_pmos  w=18u  l=0.5u  ng=3  as=6.12p ad=3.42p ps=38.04u pd=19.14u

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
* Both devices carry 2 mA in FM: out_n is 20 times load 2, out_p 13.3 times
* load 1. Half of this left the output pole too close to the loop crossing
* for the integrators to settle in a phase.
xout_n     out    v2     vss    vss    sg13_hv_nmos  w=160u  l=0.45u ng=32 as=33.4p ad=30.4p ps=193.4u pd=172.2u
xout_p     out    v1     vdda   vdda   sg13_hv_pmos  w=240u l=0.5u  ng=40 as=49.2p ad=45.6p ps=280.4u pd=255.2u

* -----------------------------------------------------------------------------
* Nested Miller loops
* -----------------------------------------------------------------------------
* Cm1 0.73 pF and Cm2 0.43 pF with Rz 0.8 and 1.6 kohm (3 and 6 squares of
* rppd). Cm2 sets how the feedforward doublet settles: smaller values leave a
* slow tail below the final value, larger ones above it. The zero resistors
* hold 55 degrees in AM, where 1/gm of every stage is eight times larger.
* The bottom plates face out, the low-impedance node.
xrm1       v1     cm1    vss           rppd          w=2u   l=6u
xcm1       cm1    out                  cap_cmim      w=22u  l=22u
xrm2       v2     cm2    vss           rppd          w=2u   l=12u
xcm2       cm2    out                  cap_cmim      w=17u  l=17u

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
xwire_v1   v1     vss                  cparasitic    c=10f
xwire_v2   v2     vss                  cparasitic    c=10f
xwire_out  out    vss                  cparasitic    c=30f
xplate_cm1 out    vss                  cparasitic    c=5f
xplate_cm2 out    vss                  cparasitic    c=3f

.ends purif_opamp
