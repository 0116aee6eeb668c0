Matched 6 dB pi pad on the 60 GHz variant's grids
* ----------------------------------------------------------------------------
* wrs2p_brand60_pi_pad.cir    Matched 6 dB pi pad on the variant's sweeps
* ----------------------------------------------------------------------------

V1 in  0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in  0   150.4760
R2 in  out 37.35188
R3 out 0   150.4760

.control
set num_threads=1
sp lin 1996 0.5e9 200e9 0
let Rbase = 50
wrs2p brand60.s2p

sp lin 201 200e9 400e9 0
let Rbase = 50
wrs2p brand60_high.s2p
quit
.endc
.end
