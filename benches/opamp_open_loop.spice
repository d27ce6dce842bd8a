* =============================================================================
* opamp_open_loop.spice  Op-amp pair in open loop into 2 pF
* =============================================================================

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
* The second bias output feeds the filter's other op-amp, a follower at vcm
xopamp inp    inn    out   ib1    vddop  0  purif_opamp
cload  out    0      2p
xother inp    out2   out2  ib2    vdda   0  purif_opamp
cload2 out2   0      2p

* Open-loop drive. The inductor closes the loop at DC and the capacitor injects
* the test signal, both with corners far below the 1 Hz start of the sweep.
* vshift sets the output's DC level with the inputs at vcm.
vshift out    outs   dc 0
lloop  outs   inn    1meg
cinj   inn    drive  1
vdrive drive  0      dc 0 ac 1
