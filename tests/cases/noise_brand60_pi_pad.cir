Matched 6 dB pi pad at 290 K for the 60 GHz noise reading
* ----------------------------------------------------------------------------
* noise_brand60_pi_pad.cir    Noise listing of a 6 dB pad at 60 GHz
* ----------------------------------------------------------------------------

* Every resistor at 290 K and the load noiseless, so the noise figure of the
* pad equals its loss
.temp 16.85
VIN src 0   dc 0 ac 1
RSRC src in 50
R1 in  0   150.4760
R2 in  out 37.35188
R3 out 0   150.4760
RLOAD out 0 50 noisy=0

.control
set num_threads=1
noise v(out) VIN lin 1 60e9 60e9 1
setplot noise1
print all > noise.txt
quit
.endc
.end
