Matched 6 dB pi pad for the Touchstone format check
* ----------------------------------------------------------------------------
* wrs2p_pi_pad.cir    Matched 6 dB pi pad written with wrs2p
* ----------------------------------------------------------------------------

V1 in  0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in  0   150.4760
R2 in  out 37.35188
R3 out 0   150.4760

.control
set num_threads=1
sp lin 896 0.5e9 90e9 0

* wrs2p needs an Rbase vector for its option line, and sp does not make one.
let Rbase = 50
wrs2p brand.s2p
quit
.endc
.end
