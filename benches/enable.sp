BRAND enable threshold bench
********************************************************************************
* enable.sp    Cell current against the EN level at trim codes 0 and 3
********************************************************************************

.param code  = 3
.param level = 1

* ------------------------------------------------------------------------------
* Supply and reference current
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vsupref supref  0       {vdd}
bref    supref  iref    i = 0.5m * (temper + 273.15) / 300.15 * tanh(max(v(supref) - v(iref), 0) / 0.05)
rref    supref  iref    50k

* ------------------------------------------------------------------------------
* Trim and enable pins, static CMOS levels through the pad wiring
* ------------------------------------------------------------------------------
vtrim1  drive1  0       {vdd * floor(code / 2)}
vtrim0  drive0  0       {vdd * (code - 2 * floor(code / 2))}
rtrim1  drive1  trim1   1k
rtrim0  drive0  trim0   1k
ven     enable  0       {vdd * level}
ren     enable  en      1k

* ------------------------------------------------------------------------------
* Bias block and cells
* ------------------------------------------------------------------------------
xbias   iref trim1 trim0 en vb vdd 0 brand_bias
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
* Step the codes and EN levels
* ------------------------------------------------------------------------------
* A failed op makes no plot of its own, and every vector below would then read
* the last state that converged. Each state is therefore checked for a new
* plot, and for ENB on the rail that its EN level is meant to give.
set states_ok = 1
set last_plot = none
foreach c 0 3
  foreach l 0.3 0.7 1
    alterparam code = $c
    alterparam level = $l
    reset
    op
    strcmp same $curplot $last_plot
    if $same = 0
      echo "op failed at code $c, EN at $l of VDD"
      set states_ok = 0
    end
    set last_plot = $curplot
    let cells = (i(vsensea) + i(vsenseb)) * 1000
    let enb   = v(xbias.enb) / v(vdd)
    if $l < 0.5
      let wrong = enb lt 0.9
    else
      let wrong = enb gt 0.1
    end
    if wrong
      echo "ENB at $&enb of VDD is not the state meant at code $c, EN at $l of VDD"
      set states_ok = 0
    end
    set cells_$l = "$&cells"
    set enb_$l = "$&enb"
  end

  echo "i_cells_code{$c}_en03_ma = $cells_0.3"
  echo "i_cells_code{$c}_en07_ma = $cells_0.7"
  echo "i_cells_code{$c}_en10_ma = $cells_1"
  echo "enb_code{$c}_en03 = $enb_0.3"
  echo "enb_code{$c}_en07 = $enb_0.7"
  let low  = 100 * abs($cells_0.3) / $cells_1
  let high = $cells_0.7 / $cells_1
  set low_$c  = "$&low"
  set high_$c = "$&high"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "en_low_pct_code0 = $low_0"
echo "en_low_pct_code3 = $low_3"
echo "en_high_ratio_code0 = $high_0"
echo "en_high_ratio_code3 = $high_3"

* The figures are withheld unless every state is the one meant. The ratio at
* 0.7 VDD is printed twice, least and greatest, so that one row holds both
* bounds.
if $states_ok = 1
  let en_low_pct_max    = max($low_0, $low_3)
  let en_high_ratio_min = min($high_0, $high_3)
  let en_high_ratio_max = max($high_0, $high_3)
  print en_low_pct_max en_high_ratio_min en_high_ratio_max
  echo "en_high_ratio = $&en_high_ratio_min"
  echo "en_high_ratio = $&en_high_ratio_max"
else
  echo "enable figures withheld: a state failed or is not the one meant"
end
.endc

.end
