BRAND noise sweep bench
* ----------------------------------------------------------------------------
* noise_sweep.sp    Noise figure from 18 to 36 GHz from .noise
* ----------------------------------------------------------------------------
.include spice/brand_values.spice
.include spice/brand_coil.spice
.include spice/brand_bpda.spice

* ----------------------------------------------------------------------------
* Supply, reference and trim
* ----------------------------------------------------------------------------

VSUP   sup   0     {vdd}
LSUP   sup   vdd   0.3n
RSUP   vdd   vddi  0.05
BREF   sup   iref  i = 0.5m*(temper+273.15)/300.15*tanh(max(v(sup)-v(iref), 0)/0.05)
RREF   sup   iref  50k
RT1    sup   trim1 1k
RT0    0     trim0 1k
REN    sup   en    1k

* ----------------------------------------------------------------------------
* Source at 290 K and noiseless load
* ----------------------------------------------------------------------------

VIN    src   0     dc 0 ac 1
RSRC   src   rfin  50 temp=16.85
RLOAD  rfout 0     50 noisy=0
XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand_bpda

.control
set num_threads=1

* One summary a point, so that the source's own share is kept at each frequency
noise v(rfout) VIN lin 19 18e9 36e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_sweep.txt onoise_spectrum onoise_rsrc inoise_spectrum
.endc
.end
