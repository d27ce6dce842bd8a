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
xrep_n     vzg1   nbias  vss    vss    sg13_hv_nmos  w=16u  l=1u    ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrep_p     vrep   vrep   vdda   vdda   sg13_hv_pmos  w=4.8u l=0.5u  ng=1  as=1.632p ad=1.632p ps=10.28u pd=10.28u

* Zero-resistor gate, loop 1
* xzg1 hangs below the v1 replica in the same 40 uA, so vzg1 sits one VSG
* under v1's quiescent level and xrz1 copies its overdrive. Its own well,
* tied to vrep, keeps body effect from eating the 0.39 V that xrep_n has left
* at ss_cold.
xzg1       vzg1   vzg1   vrep   vrep   sg13_hv_pmos  w=16u  l=0.5u  ng=2  as=5.44p ad=3.04p ps=33.36u pd=16.76u

* Zero-resistor gate, loop 2
* vx2 copies v2 at the stage-2 load density (20 uA in 1.6u against 100 uA
* in 8u), and xzg2 stacks one VGS on it with the same body bias as xrz2.
xzs2       vzg2   ibias  vdda   vdda   sg13_hv_pmos  w=5u   l=0.5u  ng=1  as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xzg2       vzg2   vzg2   vx2    vss    sg13_hv_nmos  w=4u   l=0.45u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xzr2       vx2    vx2    vss    vss    sg13_hv_nmos  w=1.6u l=0.45u ng=1  as=0.544p ad=0.544p ps=3.88u pd=3.88u

* -----------------------------------------------------------------------------
* Stage 1
* -----------------------------------------------------------------------------
* v1 sits on the inp side, so v1 falls when inp rises. The pair carries
* 150 uA a side, and its width buys gm1, which sets the integrators'
* settling. 60 um is as wide as the drawn core's FM phase margin at ff_cold
* allows. The load runs near 0.35 V of overdrive to leave VDS for tail 2.
xin_p      v1     inp    tail1  vss    sg13_hv_nmos  w=60u  l=0.45u ng=12 as=12.9p  ad=11.4p  ps=75.16u pd=64.56u
xin_n      d1     inn    tail1  vss    sg13_hv_nmos  w=60u  l=0.45u ng=12 as=12.9p  ad=11.4p  ps=75.16u pd=64.56u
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
* load 1. The current holds the output pole far enough above the loop
* crossing for the integrators to settle in a 10 ns phase.
xout_n     out    v2     vss    vss    sg13_hv_nmos  w=160u  l=0.45u ng=32 as=33.4p ad=30.4p ps=193.4u pd=172.2u
xout_p     out    v1     vdda   vdda   sg13_hv_pmos  w=240u l=0.5u  ng=40 as=49.2p ad=45.6p ps=280.4u pd=255.2u

* -----------------------------------------------------------------------------
* Nested Miller loops
* -----------------------------------------------------------------------------
* Cm1 0.6 pF lets A1 settle in a 10 ns phase at ss_hot. The zero resistors
* are triode devices that follow 1/gm, so that one sizing holds the phase
* margin in both ranges: about 0.63 and 1.1 kohm in FM at tt and 2.0 and
* 5.6 kohm in AM. The rppd stubs set a floor.
* Cm2 0.38 pF balances the feedforward doublet at tt. Smaller values leave a
* slow tail below the final value, larger ones above it, and the balance
* moves with the corner.
* The bottom plates face out, the low-impedance node.
xrz1       v1     vzg1   rz1    v1     sg13_hv_pmos  w=64u  l=0.5u  ng=8  as=14.6p ad=12.2p ps=83.64u pd=67.04u
xrm1       rz1    cm1    vss           rppd          w=2u   l=1u
xcm1       cm1    out                  cap_cmim      w=20u  l=20u
xrz2       v2     vzg2   rz2    vss    sg13_hv_nmos  w=20u  l=0.45u ng=4  as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
xrm2       rz2    cm2    vss           rppd          w=2u   l=1u
xcm2       cm2    out                  cap_cmim      w=16u  l=16u

.ends purif_opamp
