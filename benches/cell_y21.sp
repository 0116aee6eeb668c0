BRAND gain cell admittances
********************************************************************************
* cell_y21.sp    Cell transadmittance and pad sizing figures
********************************************************************************

.include spice/brand_coil.spice

.param scale = 1
.param le_cell = 3p
.param drive_base = 1
.param drive_collector = 0
.param source_ohm = 1m
.param load_ohm = 1m

* ------------------------------------------------------------------------------
* Supply, reference current and trim at code 2
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
bref    vdd     iref    i = scale * 0.5m * (temper + 273.15) / 300.15 * tanh(max(v(vdd) - v(iref), 0) / 0.05)
rref    vdd     iref    50k
vtrim1  trim1   0       {vdd}
vtrim0  trim0   0       0
ven     enable  0       {vdd}
ren     enable  en      1k

* ------------------------------------------------------------------------------
* Bias and cells
* ------------------------------------------------------------------------------
xbias   iref trim1 trim0 en vb vdd 0  brand_bias
xcella  base_a col_a vb ea 0       brand_cell_a
xcellb  base_b col_b vb eb 0       brand_cell_b

* Emitter returns as the top level carries them
xlea    ea      0       brand_coil l={le_cell}
xleb    eb      0       brand_coil l={le_cell}

* ------------------------------------------------------------------------------
* Ports: DC feed by choke, AC through blocks and a set resistance
* ------------------------------------------------------------------------------
vsensea vdd     feed_a  0
lfeeda  feed_a  col_a   1u
vbasea  drive_ba 0      dc 0 ac {drive_base}
rbasea  drive_ba port_ba {source_ohm}
cbasea  port_ba base_a  1u
vcola   drive_ca 0      dc 0 ac {drive_collector}
rcola   drive_ca port_ca {load_ohm}
ccola   port_ca col_a   1u

vsenseb vdd     feed_b  0
lfeedb  feed_b  col_b   1u
vbaseb  drive_bb 0      dc 0 ac {drive_base}
rbaseb  drive_bb port_bb {source_ohm}
cbaseb  port_bb base_b  1u
vcolb   drive_cb 0      dc 0 ac {drive_collector}
rcolb   drive_cb port_cb {load_ohm}
ccolb   port_cb col_b   1u

.control
set num_threads=1
let omega = 2 * pi * 26e9

* ------------------------------------------------------------------------------
* Transadmittance at the design current, collector shorted
* ------------------------------------------------------------------------------
op
let ic_a = i(vsensea) * 1000
let ic_b = i(vsenseb) * 1000
echo "ic_cell_a_ma = $&ic_a"
echo "ic_cell_b_ma = $&ic_b"
ac lin 8 25.3e9 26e9
let y21_a_all = abs(i(vcola) / v(base_a))
let y21_a = y21_a_all[7] * 1000
let y21_b_all = abs(i(vcolb) / v(base_b))
let y21_b = y21_b_all[7] * 1000
let y21_sum = y21_a + y21_b
echo "y21_cell_a_ms = $&y21_a"
echo "y21_cell_b_ms = $&y21_b"
echo "y21_total_ms = $&y21_sum"

* Own input loss of cell B, collector shorted, sets Rt1 at 25.3 GHz.
let g_in_b_all = real(-i(vbaseb) / v(base_b))
let g_in_b = g_in_b_all[0]
let r_loss_b = 1 / g_in_b
let rt1 = 1 / (1 / 50 - g_in_b)
echo "r_in_loss_cell_b_ohm = $&r_loss_b"
echo "rt1_target_ohm = $&rt1"

* ------------------------------------------------------------------------------
* Input capacitance in circuit, collector loaded by the line
* ------------------------------------------------------------------------------
alterparam load_ohm = 25
reset
ac lin 8 25.3e9 26e9
let c_in_a_all = imag(-i(vbasea) / v(base_a))
let c_in_a = c_in_a_all[7] / omega * 1e15
let c_in_b_all = imag(-i(vbaseb) / v(base_b))
let c_in_b = c_in_b_all[7] / omega * 1e15
echo "c_node_in_a_ff = $&c_in_a"
echo "c_node_in_b_ff = $&c_in_b"

* ------------------------------------------------------------------------------
* Output capacitance in circuit, base driven from the line
* ------------------------------------------------------------------------------
alterparam load_ohm = 1m
alterparam source_ohm = 25
alterparam drive_base = 0
alterparam drive_collector = 1
reset
ac lin 8 25.3e9 26e9
let c_out_a_all = imag(-i(vcola) / v(col_a))
let c_out_a = c_out_a_all[7] / omega * 1e15
let c_out_b_all = imag(-i(vcolb) / v(col_b))
let c_out_b = c_out_b_all[7] / omega * 1e15
echo "c_node_out_a_ff = $&c_out_a"
echo "c_node_out_b_ff = $&c_out_b"

* Own output conductance of cell A, base shorted, sets Rt2.
alterparam source_ohm = 1m
reset
ac lin 8 25.3e9 26e9
let g_out_a_all = real(-i(vcola) / v(col_a))
let g_out_a = g_out_a_all[0]
let r_out_a = 1 / g_out_a
let rt2 = 1 / (1 / 50 - g_out_a)
echo "r_out_cell_a_ohm = $&r_out_a"
echo "rt2_target_ohm = $&rt2"

* ------------------------------------------------------------------------------
* Transadmittance against collector current
* ------------------------------------------------------------------------------
alterparam source_ohm = 1m
alterparam drive_base = 1
alterparam drive_collector = 0
echo "sweep   scale   ic_a_mA   y21_a_mS   ic_b_mA   y21_b_mS"
foreach s 0.55 0.7 0.85 1.0 1.15 1.3 1.45
  alterparam scale = $s
  reset
  op
  let ia = i(vsensea) * 1000
  let ib = i(vsenseb) * 1000
  set ia = "$&ia"
  set ib = "$&ib"
  ac lin 8 25.3e9 26e9
  let ya_all = abs(i(vcola) / v(base_a))
  let ya = ya_all[7] * 1000
  let yb_all = abs(i(vcolb) / v(base_b))
  let yb = yb_all[7] * 1000
  echo "sweep   $s   $ia   $&ya   $ib   $&yb"
end
.endc

.end
