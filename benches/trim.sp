BRAND bias trim steps
********************************************************************************
* trim.sp    Cell currents over the four trim codes
********************************************************************************

.param code = 2
.param open = 0

* ------------------------------------------------------------------------------
* Supply and reference current
* ------------------------------------------------------------------------------
* The bias block and the reference source have supplies of their own, so that
* the supply step below moves the bias block alone and leaves IREF and the
* cells' collectors where they are.
vdd     vdd     0       {vdd}
vddbias vddbias 0       {vdd}
vsupref supref  0       {vdd}
bref    supref  iref    i = 0.5m * (temper + 273.15) / 300.15 * tanh(max(v(supref) - v(iref), 0) / 0.05)
rref    supref  iref    50k

* ------------------------------------------------------------------------------
* Trim pins, static CMOS levels through the pad wiring
* ------------------------------------------------------------------------------
vtrim1  drive1  0       {vdd * floor(code / 2)}
vtrim0  drive0  0       {vdd * (code - 2 * floor(code / 2))}
rtrim1  drive1  trim1   {1k + open * 1e15}
rtrim0  drive0  trim0   {1k + open * 1e15}

* Enabled, driven as TRIM1 is
ven     enable  0       {vdd}
ren     enable  en      1k

* ------------------------------------------------------------------------------
* Switch gate resistor replica
* ------------------------------------------------------------------------------
* Eight rhigh segments as in the bias block, across the same voltage as its
* gate resistor from IREF to SWG, give that resistor's current at the corner
brep    rep0    0       v = v(iref) - v(xbias.swg)
xrep1   rep0    rep1    0 rhigh w=0.5u l=50u
xrep2   rep1    rep2    0 rhigh w=0.5u l=50u
xrep3   rep2    rep3    0 rhigh w=0.5u l=50u
xrep4   rep3    rep4    0 rhigh w=0.5u l=50u
xrep5   rep4    rep5    0 rhigh w=0.5u l=50u
xrep6   rep5    rep6    0 rhigh w=0.5u l=50u
xrep7   rep6    rep7    0 rhigh w=0.5u l=50u
xrep8   rep7    rep8    0 rhigh w=0.5u l=50u
vrep    rep8    0       0

* ------------------------------------------------------------------------------
* Bias block and cells
* ------------------------------------------------------------------------------
xbias   iref trim1 trim0 en vb vddbias 0 brand_bias
xcella  base_a col_a vb 0 0        brand_cell_a
xcellb  base_b col_b vb 0 0        brand_cell_b

* Collector feeds stand in for the LS and LP coils of the collector line.
vsensea vdd     feed_a  0
lfeeda  feed_a  coil_a  150p
rfeeda  coil_a  col_a   1.6
vsenseb vdd     feed_b  0
lfeedb  feed_b  coil_b  150p
rfeedb  coil_b  col_b   1.6

.control
set num_threads=1
option gmin=1e-15

* ------------------------------------------------------------------------------
* Step the codes
* ------------------------------------------------------------------------------
foreach c 0 1 2 3
  alterparam code = $c
  reset
  op
  let current_a = i(vsensea) * 1000
  let current_b = i(vsenseb) * 1000
  let headroom  = v(vddbias) - v(iref)
  let vcb       = min(v(col_a) - v(base_a), v(col_b) - v(base_b))
  let supply    = -(i(vdd) + i(vddbias) + i(vsupref)) * 1000
  set ia_$c = "$&current_a"
  set ib_$c = "$&current_b"
  set head_$c = "$&headroom"
  set vcb_$c = "$&vcb"
  set supply_$c = "$&supply"
  let gate_share = 100 * i(vrep) / (-i(vsupref))
  set gate_$c = "$&gate_share"
  let pull_up   = 1e6 * (v(trim1) - v(drive1)) / 1k
  let pull_down = 1e6 * (v(drive0) - v(trim0)) / 1k
  set pull_up_$c = "$&pull_up"
  set pull_down_$c = "$&pull_down"
end

* ------------------------------------------------------------------------------
* Open trim pins
* ------------------------------------------------------------------------------
* Both pins left open, with the drives set to code 0, so that only the pulls
* can give code 2
alterparam code = 0
alterparam open = 1
reset
op
let current_a = i(vsensea) * 1000
let current_b = i(vsenseb) * 1000
set ia_open = "$&current_a"
set ib_open = "$&current_b"
let trim1_open = v(trim1)
let trim0_open = v(trim0)
set trim1_open = "$&trim1_open"
set trim0_open = "$&trim0_open"
alterparam open = 0

* ------------------------------------------------------------------------------
* Supply step at code 3
* ------------------------------------------------------------------------------
* VB and IREF stay put while the bias block's supply falls, so the whole drop
* lands on the drains of the mirror outputs. The first 50 mV gives the slope
* while they are saturated, and the drop that costs 2 % of cell A's current
* marks the edge of saturation. A search that finds no such drop reports 0.4 V,
* the end of its steps.
alterparam code = 3
reset
op
let current_top = i(vsensea)
let supply_top  = v(vddbias)
set current_top = "$&current_top"
set supply_top  = "$&supply_top"

let supply_low = $supply_top - 0.05
alter vddbias = $&supply_low
op
let fall = 100 * (1 - i(vsensea) / $current_top)
set slope = "$&fall"

set margin      = 0.4
set found       = 0
set fall_last   = 0
set drop_last   = 0
foreach drop 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.10 0.11 0.12 0.13 0.14 0.15 0.16 0.17 0.18 0.19 0.20 0.21 0.22 0.23 0.24 0.25 0.26 0.27 0.28 0.29 0.30 0.31 0.32 0.33 0.34 0.35 0.36 0.37 0.38 0.39 0.40
  if $found = 0
    let supply_low = $supply_top - $drop
    alter vddbias = $&supply_low
    op
    let fall = 100 * (1 - i(vsensea) / $current_top)
    if fall > 2
      let crossing = $drop_last + 0.01 * (2 - $fall_last) / (fall - $fall_last)
      set margin = "$&crossing"
      set found = 1
    end
    set fall_last = "$&fall"
    set drop_last = $drop
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "i_cell_a_code0_ma = $ia_0"
echo "i_cell_a_code1_ma = $ia_1"
echo "i_cell_a_code2_ma = $ia_2"
echo "i_cell_a_code3_ma = $ia_3"
echo "i_cell_b_code0_ma = $ib_0"
echo "i_cell_b_code1_ma = $ib_1"
echo "i_cell_b_code2_ma = $ib_2"
echo "i_cell_b_code3_ma = $ib_3"

let ra0 = $ia_0 / $ia_2
let ra1 = $ia_1 / $ia_2
let ra3 = $ia_3 / $ia_2
let rb0 = $ib_0 / $ib_2
let rb1 = $ib_1 / $ib_2
let rb3 = $ib_3 / $ib_2
let total2 = $ia_2 + $ib_2
let r0 = ($ia_0 + $ib_0) / total2
let r1 = ($ia_1 + $ib_1) / total2
let r2 = total2 / total2
let r3 = ($ia_3 + $ib_3) / total2
echo "ratio_code0 = $&r0"
echo "ratio_code1 = $&r1"
echo "ratio_code2 = $&r2"
echo "ratio_code3 = $&r3"
echo "ratio_cell_a_code0 = $&ra0"
echo "ratio_cell_a_code1 = $&ra1"
echo "ratio_cell_a_code3 = $&ra3"
echo "ratio_cell_b_code0 = $&rb0"
echo "ratio_cell_b_code1 = $&rb1"
echo "ratio_cell_b_code3 = $&rb3"

let ea0 = abs(ra0 / 0.84 - 1)
let ea1 = abs(ra1 / 0.92 - 1)
let ea3 = abs(ra3 / 1.08 - 1)
let eb0 = abs(rb0 / 0.84 - 1)
let eb1 = abs(rb1 / 0.92 - 1)
let eb3 = abs(rb3 / 1.08 - 1)
compose errors values $&ea0 $&ea1 $&ea3 $&eb0 $&eb1 $&eb3
let error_max = vecmax(errors) * 100
echo "trim_error_max_pct = $&error_max"

compose headrooms values $head_0 $head_1 $head_2 $head_3
let headroom_min = vecmin(headrooms)
echo "v_iref_headroom_v = $&headroom_min"
compose vcbs values $vcb_0 $vcb_1 $vcb_2 $vcb_3
let vcb_min = vecmin(vcbs)
echo "vcb_min_v = $&vcb_min"
echo "supply_current_ma = $supply_2"
compose gates values $gate_0 $gate_1 $gate_2 $gate_3
let gate_max = vecmax(gates)
echo "gate_resistor_pct = $&gate_max"

* Current of each trim pin's pull into a drive held against it: TRIM1 low
* at codes 0 and 1, TRIM0 high at codes 1 and 3
echo "trim1_pull_ua = $pull_up_0"
echo "trim0_pull_ua = $pull_down_3"
compose pulls values $pull_up_0 $pull_up_1 $pull_down_1 $pull_down_3
let pull_max = vecmax(pulls)
echo "trim_pull_max_ua = $&pull_max"
echo "i_cell_a_open_ma = $ia_open"
echo "i_cell_b_open_ma = $ib_open"
echo "v_trim1_open_v = $trim1_open"
echo "v_trim0_open_v = $trim0_open"
let open_error = 100 * abs(($ia_open + $ib_open) / total2 - 1)
echo "trim_open_error_pct = $&open_error"
echo "mirror_fall_50mv_pct = $slope"
echo "mirror_vdd_margin_v = $margin"
.endc

.end
