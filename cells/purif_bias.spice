* =============================================================================
* purif_bias.spice  Reference mirror with 8:1 range legs
* =============================================================================
* ib1 and ib2 sink 40 uA each in FM (range high) and 5 uA in AM (range low).

.subckt purif_bias iref range ib1 ib2 vdda vss

* -----------------------------------------------------------------------------
* Reference diode, four units of 5 uA
* -----------------------------------------------------------------------------
* Long units (2 um) keep the 8:1 ratio within a few percent at 5 uA.
xref0  iref  iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref1  iref  iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref2  iref  iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref3  iref  iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -----------------------------------------------------------------------------
* ib1 legs
* -----------------------------------------------------------------------------
* Leg 0 stays on. Its switch has the gate at vdda so every leg sees the
* same series drop. The range gates swing rail to rail, hence L = 0.6 um.
xa0    a0    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1    a1    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2    a2    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3    a3    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa4    a4    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa5    a5    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa6    a6    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa7    a7    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xsa0   ib1   vdda  a0   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa1   ib1   range a1   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa2   ib1   range a2   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa3   ib1   range a3   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa4   ib1   range a4   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa5   ib1   range a5   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa6   ib1   range a6   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsa7   ib1   range a7   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -----------------------------------------------------------------------------
* ib2 legs
* -----------------------------------------------------------------------------
xb0    b0    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1    b1    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2    b2    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb3    b3    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb4    b4    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb5    b5    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb6    b6    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb7    b7    iref  vss  vss  sg13_hv_nmos  w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xsb0   ib2   vdda  b0   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb1   ib2   range b1   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb2   ib2   range b2   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb3   ib2   range b3   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb4   ib2   range b4   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb5   ib2   range b5   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb6   ib2   range b6   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsb7   ib2   range b7   vss  sg13_hv_nmos  w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends purif_bias
