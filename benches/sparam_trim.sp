BRAND sparam bench over trim codes
* ----------------------------------------------------------------------------
* sparam_trim.sp    S-parameters and supply current at one trim code
* ----------------------------------------------------------------------------
.include spice/brand_values.spice
.include spice/brand_coil.spice
.include spice/brand_bpda.spice

.param code = 2
.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Supply, reference and trim
* ----------------------------------------------------------------------------

VSUP   sup    0     {vdd}
LSUP   sup    vdd   0.3n
RSUP   vdd    vddi  0.05
BREF   sup    iref  i = 0.5m*(temper+273.15)/300.15*tanh(max(v(sup)-v(iref), 0)/0.05)
RREF   sup    iref  50k

* Each pin through 1k to the supply or to ground, as the sparam bench at code 2
VT1    drive1 0     {vdd*floor(code/2)}
VT0    drive0 0     {vdd*(code - 2*floor(code/2))}
RT1    drive1 trim1 1k
RT0    drive0 trim0 1k
REN    sup   en    1k

* ----------------------------------------------------------------------------
* Ports and amplifier
* ----------------------------------------------------------------------------

V1     rfin   0     dc 0 ac 1 portnum 1 z0 50
V2     rfout  0     dc 0 ac 0 portnum 2 z0 50
XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand_bpda

.control
set num_threads=1

op
let supply_current_ma = -1e3*i(vsup)
let supply_power_mw   = vsupply*supply_current_ma
print supply_current_ma supply_power_mw

sp lin 896 0.5e9 90e9 0
let Rbase = 50
wrs2p brand.s2p
.endc
.end
