BRAND gain cells swept about their bias point
* ----------------------------------------------------------------------------
* model_sweeps.sp    Isothermal base and collector sweeps of both cells
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include spice/brand_coil.spice
.include bias.spice

* VB, both bases and both collectors are held at the bias point that
* model_cells.sp found with the bias block in place. The bias block itself is
* left out, because with its extracted MOS fingers the two sweeps took 45 s
* at tt against 2.7 s without them, while the forced bases leave VB only the
* feed currents to carry. At RF the cells see VB through 3 pF, about 2 ohm at
* 26 GHz, so a held VB is the nearer case.

* ----------------------------------------------------------------------------
* Sweep waveform
* ----------------------------------------------------------------------------

* The base is swept by 30 mV and then the collector by 100 mV, each down,
* up and down again, 300 ps a pass. That is fast against the devices'
* thermal time constant (about 5 ns at Nx 1), so that the sweeps are
* isothermal at the bias point as an RF signal sees it. The fit reads the
* middle of each pass, where the pass up and the pass down together tell
* the charging current from the static one. The swing is made of cosine
* segments with no slope at their turns, because the sharp turns of a
* ramp rang the input pad near 220 GHz, louder than the change of charge
* that the fit reads.
.param half_pi = 1.570796327
.param lead    = 60p
.param pass    = 300p
.csparam tsweep = {2 * (lead + pass)}
.func swing(t, amp) {t < lead ? -amp * pwr(sin(half_pi * t / lead), 2)
+ : t < lead + pass ? -amp * cos(2 * half_pi * (t - lead) / pass)
+ : t < lead + 2 * pass ? amp * cos(2 * half_pi * (t - lead - pass) / pass)
+ : t < 2 * lead + 2 * pass ? -amp * pwr(cos(half_pi * (t - lead - 2 * pass) / lead), 2)
+ : 0}

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vbias    vb       0        {vb_bias}
xcella   base_a col_a vb ve_a 0      brand_cell_a
xcellb   base_b col_b vb ve_b 0      brand_cell_b

* Emitters grounded, with the return beside as in model_cells.sp
.param le_cell = 3p
rgnda    ve_a     0        1e-6
xlea     ve_a     0        brand_coil l={le_cell}
xrvea    ve_a     0    0   rppd w=50u l=0.5u
rgndb    ve_b     0        1e-6
xleb     ve_b     0        brand_coil l={le_cell}
xrveb    ve_b     0    0   rppd w=50u l=0.5u

* One sweep at a time, picked by these sources
vpickb   pick_base 0       0
vpickc   pick_col  0       0

* Collectors fed straight from VDD through the collector sweep
vsensea  vdd      sense_a  0
bslewa   sense_a  col_a    v = -v(pick_col) * swing(time, 100m)
vsenseb  vdd      sense_b  0
bslewb   sense_b  col_b    v = -v(pick_col) * swing(time, 100m)

* Bases forced at the bias point through the base sweep
vforcea  force_a  sweep_a  {base_bias_a}
bsweepa  sweep_a  0        v = v(pick_base) * swing(time, 30m)
rforcea  force_a  base_a   1e-3
vforceb  force_b  sweep_b  {base_bias_b}
bsweepb  sweep_b  0        v = v(pick_base) * swing(time, 30m)
rforceb  force_b  base_b   1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------

* With Gear integration the fit of cell A's base current left 48 nA rms,
* with trapezoidal steps 70 nA (model_cells.sp at tt, by hand).
option reltol=1e-6 vntol=1e-9 method=gear
alter vpickb dc = 1
tran 0.2p $&tsweep 0 0.2p
let vbase_a = v(base_a)
let vcol_a = v(col_a)
let ibase_a = -i(vforcea)
let icol_a = i(vsensea)
let vbase_b = v(base_b)
let vcol_b = v(col_b)
let ibase_b = -i(vforceb)
let icol_b = i(vsenseb)
wrdata sweep_base.txt vbase_a vcol_a ibase_a icol_a vbase_b vcol_b ibase_b icol_b

alter vpickb dc = 0
alter vpickc dc = 1
tran 0.2p $&tsweep 0 0.2p
let vbase_a = v(base_a)
let vcol_a = v(col_a)
let ibase_a = -i(vforcea)
let icol_a = i(vsensea)
let vbase_b = v(base_b)
let vcol_b = v(col_b)
let ibase_b = -i(vforceb)
let icol_b = i(vsenseb)
wrdata sweep_collector.txt vbase_a vcol_a ibase_a icol_a vbase_b vcol_b ibase_b icol_b
.endc
.end
