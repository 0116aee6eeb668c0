BRAND model agreement, in-band S-parameters
* ----------------------------------------------------------------------------
* model_sparam.sp    Amplifier S21 in band, cells from cells.spice
* ----------------------------------------------------------------------------
* Run once with the extracted blocks and once with the model views in
* cells.spice, from the same top level.
.include header.spice
.include spice/brand_values.spice
.include spice/brand_coil.spice
.include spice/brand_bpda.spice
.include cells.spice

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
* Ports and amplifier
* ----------------------------------------------------------------------------
V1     rfin  0     dc 0 ac 1 portnum 1 z0 50
V2     rfout 0     dc 0 ac 0 portnum 2 z0 50
XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand_bpda

.control
set num_threads=1
sp lin 29 22e9 29e9 0
let Rbase = 50
wrs2p amplifier.s2p
.endc
.end
