BRAND 60 GHz sparam bench
* ----------------------------------------------------------------------------
* brand60_sparam.sp    S-parameters of the 60 GHz variant, 0.5 to 400 GHz
* ----------------------------------------------------------------------------
.include spice/brand60_values.spice
.include spice/brand_coil.spice
.include spice/brand60_bpda.spice

* ----------------------------------------------------------------------------
* Supply, reference and trim
* ----------------------------------------------------------------------------

* Supply feed of a bonded die, so that the on-chip decoupling is the RF ground
VSUP   sup   0     {vdd}
LSUP   sup   vdd   0.3n
RSUP   vdd   vddi  0.05
* PTAT reference, 0.5 mA at 27 C, with a finite output resistance, saturating
* at its supply as a PMOS source does
BREF   sup   iref  i = 0.5m*(temper+273.15)/300.15*tanh(max(v(sup)-v(iref), 0)/0.05)
RREF   sup   iref  50k
* Trim code 2, enabled
RT1    sup   trim1 1k
RT0    0     trim0 1k
REN    sup   en    1k

* ----------------------------------------------------------------------------
* Ports and amplifier
* ----------------------------------------------------------------------------

V1     rfin  0     dc 0 ac 1 portnum 1 z0 50
V2     rfout 0     dc 0 ac 0 portnum 2 z0 50
XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand60_bpda

.control
set num_threads=1

* One sweep in 0.1 GHz steps, since sp takes a single linear grid and the
* fine span must cover the band and its edges
sp lin 1996 0.5e9 200e9 0
let Rbase = 50
wrs2p brand60.s2p

* Above the sweep of the mu row
sp lin 201 200e9 400e9 0
let Rbase = 50
wrs2p brand60_high.s2p
.endc
.end
