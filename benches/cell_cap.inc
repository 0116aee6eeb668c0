* ----------------------------------------------------------------------------
* cell_cap.inc    Rig of the cell capacitance benches
* ----------------------------------------------------------------------------
.include spice/brand_coil.spice

.param le_cell = 3p
.param drive_base = 1
.param drive_collector = 0
.param source_ohm = 1m
.param load_ohm = 25

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vsense  vdd     feed    0
lfeed   feed    col     1u

* The base voltage is servoed at DC to the collector current that the
* amplifier gives the cell at tt, and held at RF ground like the decoupled VB.
bservo  vbset   0       v = 0.9 + 1e4 * ({ic_target} - i(vsense))
rvb     vbset   vb      1k
cvb     vb      0       1u

* Emitter return as the top level carries it
xle     ve      0       brand_coil l={le_cell}

* ----------------------------------------------------------------------------
* Ports: AC through blocks and a set resistance
* ----------------------------------------------------------------------------
vbase   drive_b 0       dc 0 ac {drive_base}
rbase   drive_b port_b  {source_ohm}
cbase   port_b  base    1u
vcol    drive_c 0       dc 0 ac {drive_collector}
rcol    drive_c port_c  {load_ohm}
ccol    port_c  col     1u

.control
set num_threads=1
let omega = 2 * pi * 26e9

op
let ic = i(vsense) * 1000
let vb_dc = v(vb)
echo "ic_ma = $&ic"
echo "vb_v = $&vb_dc"

* Input, collector loaded by the line
ac lin 8 25.3e9 26e9
let c_in_all = imag(-i(vbase) / v(base))
let c_in = c_in_all[7] / omega * 1e15
echo "c_in_ff = $&c_in"

* Output, base driven from the line
alterparam load_ohm = 1m
alterparam source_ohm = 25
alterparam drive_base = 0
alterparam drive_collector = 1
reset
ac lin 8 25.3e9 26e9
let c_out_all = imag(-i(vcol) / v(col))
let c_out = c_out_all[7] / omega * 1e15
echo "c_out_ff = $&c_out"
.endc
