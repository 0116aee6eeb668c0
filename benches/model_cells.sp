BRAND gain cells for the model fit
* ----------------------------------------------------------------------------
* model_cells.sp    Cell two-ports and DC transfer at the amplifier's bias
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include spice/brand_coil.spice

* Emitter return as the top level carries it: 3 pH with 4 ohm across
.param le_cell = 3p

* ----------------------------------------------------------------------------
* Supply, reference current and trim at code 2
* ----------------------------------------------------------------------------
vdd      vdd      0        {vdd}
bref     vdd      iref     i = 0.5m * (temper + 273.15) / 300.15 * tanh(max(v(vdd) - v(iref), 0) / 0.05)
rref     vdd      iref     50k
vtrim1   trim1    0        {vdd}
vtrim0   trim0    0        0
ven      enable   0        {vdd}
ren      enable   en       1k

* ----------------------------------------------------------------------------
* Bias and cells
* ----------------------------------------------------------------------------
xbias    iref trim1 trim0 en vb vdd 0   brand_bias
xcella   base_a col_a vb ve_a 0      brand_cell_a
xcellb   base_b col_b vb ve_b 0      brand_cell_b

* ----------------------------------------------------------------------------
* Emitters: grounded, or through the emitter return
* ----------------------------------------------------------------------------

* The model stands for the cell alone and the amplifier keeps the return.
* The cell is taken both ways, so that the fit can tell the input current
* that returns through VE from the pad's, which returns to VSS. The choke
* holds VE at ground for DC either way.
rgnda    ve_a     0        1e-6
xlea     ve_a     0        brand_coil l={le_cell}
xrvea    ve_a     0    0   rppd w=50u l=0.5u
ldca     ve_a     0        1u
rgndb    ve_b     0        1e-6
xleb     ve_b     0        brand_coil l={le_cell}
xrveb    ve_b     0    0   rppd w=50u l=0.5u
ldcb     ve_b     0        1u

* Impedance of one return, driven by 1 A
izprobe  0        zprobe   dc 0 ac 1
xlez     zprobe   0        brand_coil l={le_cell}
xrvez    zprobe   0    0   rppd w=50u l=0.5u

* ----------------------------------------------------------------------------
* Ports: collector fed by a choke, both ports AC coupled
* ----------------------------------------------------------------------------
vsensea  vdd      sense_a  0
lfeeda   sense_a  col_a    1u
vbasea   port_ba  0        dc 0 ac 1
cbasea   port_ba  base_a   1u
vcola    port_ca  0        dc 0 ac 0
ccola    port_ca  col_a    1u

vsenseb  vdd      sense_b  0
lfeedb   sense_b  col_b    1u
vbaseb   port_bb  0        dc 0 ac 1
cbaseb   port_bb  base_b   1u
vcolb    port_cb  0        dc 0 ac 0
ccolb    port_cb  col_b    1u

* Base forcing, open until the bias point is known
vforcea  force_a  0        0
rforcea  force_a  base_a   1e12
vforceb  force_b  0        0
rforceb  force_b  base_b   1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Bias point
* ----------------------------------------------------------------------------
op
let vbase_a = v(base_a)
let vbase_b = v(base_b)
let ic_a = i(vsensea)
let ic_b = i(vsenseb)
let vb_bias = v(vb)
wrdata bias.txt vbase_a vbase_b ic_a ic_b vb_bias

* ----------------------------------------------------------------------------
* Two-ports, base driven then collector driven, emitters grounded
* ----------------------------------------------------------------------------
ac lin 56 5e9 60e9
let ib_a = -i(vbasea)
let ic_a = -i(vcola)
let ib_b = -i(vbaseb)
let ic_b = -i(vcolb)
wrdata ac_base.txt v(base_a) v(col_a) ib_a ic_a v(base_b) v(col_b) ib_b ic_b

alter vbasea ac = 0
alter vbaseb ac = 0
alter vcola ac = 1
alter vcolb ac = 1
ac lin 56 5e9 60e9
let ib_a = -i(vbasea)
let ic_a = -i(vcola)
let ib_b = -i(vbaseb)
let ic_b = -i(vcolb)
wrdata ac_collector.txt v(base_a) v(col_a) ib_a ic_a v(base_b) v(col_b) ib_b ic_b
wrdata emitter.txt v(zprobe)

* Emitters through their returns
alter rgnda = 1e12
alter rgndb = 1e12
ac lin 56 5e9 60e9
let ib_a = -i(vbasea)
let ic_a = -i(vcola)
let ib_b = -i(vbaseb)
let ic_b = -i(vcolb)
wrdata ac_collector_return.txt v(base_a) v(col_a) ib_a ic_a v(base_b) v(col_b) ib_b ic_b

alter vbasea ac = 1
alter vbaseb ac = 1
alter vcola ac = 0
alter vcolb ac = 0
ac lin 56 5e9 60e9
let ib_a = -i(vbasea)
let ic_a = -i(vcola)
let ib_b = -i(vbaseb)
let ic_b = -i(vcolb)
wrdata ac_base_return.txt v(base_a) v(col_a) ib_a ic_a v(base_b) v(col_b) ib_b ic_b
alter rgnda = 1e-6
alter rgndb = 1e-6

* ----------------------------------------------------------------------------
* Transfer about the bias point
* ----------------------------------------------------------------------------
alter rforcea = 1e-3
alter rforceb = 1e-3
let bias_a = op1.vbase_a
let bias_b = op1.vbase_b
alter vforcea dc = $&bias_a
alter vforceb dc = $&bias_b
let low_a = bias_a - 0.02
let high_a = bias_a + 0.02
let low_b = bias_b - 0.02
let high_b = bias_b + 0.02
set low_a = "$&low_a" high_a = "$&high_a" low_b = "$&low_b" high_b = "$&high_b"

* DC, with self-heating
dc vforcea $low_a $high_a 1m
let ic = i(vsensea)
wrdata dc_a.txt ic
dc vforceb $low_b $high_b 1m
let ic = i(vsenseb)
wrdata dc_b.txt ic

* The isothermal sweeps follow in model_sweeps.sp, at this bias point.
.endc
.end
