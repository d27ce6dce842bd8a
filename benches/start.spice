* =============================================================================
* start.spice  Settled start of the section and its load
* =============================================================================
* The benches start from an operating point at full supply with the clock
* low, so phase 2 is on and phase 1 off. C1 and C2 have no DC path but the
* swing clamps, and their picoamp leakage left vout 0.5 V off vcm. Held at
* vcm with .ic instead, the op-amps sat in their rails at the operating point
* and rang the filter by up to 0.8 V at release under mismatch. Bstart1 and
* Bstart2 therefore close each op-amp's loop through 1 Mohm at the operating
* point only, and carry no current once time is above zero. vddsw starts at
* its drop under the running clock, as in clock_phases. KLU could not factor
* the point with the off switches' nodes floating, so rshunt gives every
* node 1e14 ohm to ground, 17 fA at vcm.
.param vswitch = {vdd-0.15}
Bstart1 vout     xdut.vg1 I = v(vout, xdut.vg1) * (time > 0 ? 0 : 1u)
Bstart2 xdut.v2  xdut.vg2 I = v(xdut.v2, xdut.vg2) * (time > 0 ? 0 : 1u)
.ic v(xdut.vddsw)={vswitch} v(xnext.vddsw)={vswitch}
.nodeset v(vout)={vdd/2} v(xdut.vg1)={vdd/2} v(xdut.v2)={vdd/2} v(xdut.vg2)={vdd/2}
.option rshunt=1e14

* -----------------------------------------------------------------------------
* Clock generators, clock low
* -----------------------------------------------------------------------------
.nodeset v(xdut.xclock.clkb)={vswitch}    v(xdut.xclock.clkd)=0
+        v(xdut.xclock.stack1)=0          v(xdut.xclock.nand1)={vswitch}
+        v(xdut.xclock.early1p)={vswitch} v(xdut.xclock.early1n)=0
+        v(xdut.xclock.delay1)=0          v(xdut.xclock.delay1r)=0
+        v(xdut.xclock.late1)={vswitch}   v(xdut.xclock.late1p)={vswitch}
+        v(xdut.xclock.late1n)=0          v(xdut.xclock.load1)=0
+        v(xdut.xclock.nand2)=0           v(xdut.xclock.early2p)=0
+        v(xdut.xclock.early2n)={vswitch} v(xdut.xclock.delay2)={vswitch}
+        v(xdut.xclock.delay2r)={vswitch} v(xdut.xclock.late2)=0
+        v(xdut.xclock.late2p)=0          v(xdut.xclock.late2n)={vswitch}
+        v(xdut.xclock.load2)={vswitch}
+        v(xdut.p1)=0    v(xdut.p1b)={vswitch}  v(xdut.p1e)=0    v(xdut.p1eb)={vswitch}
+        v(xdut.p2)={vswitch}  v(xdut.p2b)=0    v(xdut.p2e)={vswitch}  v(xdut.p2eb)=0
.nodeset v(xnext.xclock.clkb)={vswitch}    v(xnext.xclock.clkd)=0
+        v(xnext.xclock.stack1)=0          v(xnext.xclock.nand1)={vswitch}
+        v(xnext.xclock.early1p)={vswitch} v(xnext.xclock.early1n)=0
+        v(xnext.xclock.delay1)=0          v(xnext.xclock.delay1r)=0
+        v(xnext.xclock.late1)={vswitch}   v(xnext.xclock.late1p)={vswitch}
+        v(xnext.xclock.late1n)=0          v(xnext.xclock.load1)=0
+        v(xnext.xclock.nand2)=0           v(xnext.xclock.early2p)=0
+        v(xnext.xclock.early2n)={vswitch} v(xnext.xclock.delay2)={vswitch}
+        v(xnext.xclock.delay2r)={vswitch} v(xnext.xclock.late2)=0
+        v(xnext.xclock.late2p)=0          v(xnext.xclock.late2n)={vswitch}
+        v(xnext.xclock.load2)={vswitch}
+        v(xnext.p1)=0    v(xnext.p1b)={vswitch}  v(xnext.p1e)=0    v(xnext.p1eb)={vswitch}
+        v(xnext.p2)={vswitch}  v(xnext.p2b)=0    v(xnext.p2e)={vswitch}  v(xnext.p2eb)=0
