BRAND supply bench
* ----------------------------------------------------------------------------
* supply.sp    RF impedance of the on-chip VDD node
* ----------------------------------------------------------------------------
.include spice/brand_values.spice
.include spice/brand_coil.spice
.include spice/brand_bpda.spice

* The collector line's shunt legs return to VDD, so the on-chip decoupling
* must hold that node at RF ground through a real supply feed.
VSUP   sup   0     {vdd}
LSUP   sup   vdd   0.3n
RSUP   vdd   vddi  0.05
BREF   sup   iref  i = 0.5m*(temper+273.15)/300.15*tanh(max(v(sup)-v(iref), 0)/0.05)
RREF   sup   iref  50k
RT1    sup   trim1 1k
RT0    0     trim0 1k
REN    sup   en    1k
RIN    rfin  0     50
ROUT   rfout 0     50
ITEST  0     vddi  dc 0 ac 1
XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand_bpda

.control
set num_threads=1
ac lin 1 25.3e9 25.3e9
let z = mag(v(vddi))
echo "vdd_z_25g_ohm = $&z"
ac lin 1 10e9 10e9
let z = mag(v(vddi))
echo "vdd_z_10g_ohm = $&z"
.endc
.end
