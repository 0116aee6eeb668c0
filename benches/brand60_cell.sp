BRAND 60 GHz cell budget bench
* ----------------------------------------------------------------------------
* brand60_cell.sp    Cell admittances at 60 GHz over size and density
* ----------------------------------------------------------------------------
.include spice/brand_coil.spice

.param units   = 10
.param unit_ma = 0.65
.param le_cell = 2p
.param drive_base = 1
.param drive_collector = 0
.param source_ohm = 1m
.param load_ohm = 1m
* The reference is PTAT, so every unit current scales with temperature
.param ic_target = {units*unit_ma*1m*(temper+273.15)/300.15}

* ----------------------------------------------------------------------------
* Cell: units in parallel, each with its own ballast
* ----------------------------------------------------------------------------
* m is exact here, because the bench runs without mismatch and the base feed
* is left out (the servo holds the base at DC)
XQ     col  base  e     0   npn13G2 Nx=1 m={units}
XR     e    ve    0         rppd w=40u l=0.5u m={units} b=0
xle    ve   0               brand_coil l={le_cell}
XRVE   ve   0     0         rppd w=50u l=0.5u

* ----------------------------------------------------------------------------
* Supply and base servo
* ----------------------------------------------------------------------------
vdd    vdd  0     {vdd}
vsense vdd  feed  0
lfeed  feed col   1u
* Bounded so that the operating point converges at every size and corner
bservo vbset 0    v = 0.85 + 0.3*tanh(3e4 * ({ic_target} - i(vsense)))
rvb    vbset vb   1k
cvb    vb   0     1u
lbase  vb   base  1u

* ----------------------------------------------------------------------------
* Ports: AC through blocks and a set resistance
* ----------------------------------------------------------------------------
vbase  drive_b 0      dc 0 ac {drive_base}
rbase  drive_b port_b {source_ohm}
cbase  port_b  base   1u
vcol   drive_c 0      dc 0 ac {drive_collector}
rcol   drive_c port_c {load_ohm}
ccol   port_c  col    1u

.control
set num_threads=1
let omega = 2 * pi * 60e9
echo "sweep   units   unit_ma   ic_ma   y21_ms   g_in_ms   c_in_ff   c_out_ff   g_out_ms"

foreach n 6 8 10 12
  foreach u 0.5 0.65 0.85
    alterparam units = $n
    alterparam unit_ma = $u

    * Transadmittance and own input loss, collector shorted
    alterparam source_ohm = 1m
    alterparam load_ohm = 1m
    alterparam drive_base = 1
    alterparam drive_collector = 0
    reset
    op
    let ic = i(vsense) * 1000
    set ic = "$&ic"
    ac lin 3 59e9 60e9
    let y21_all = abs(i(vcol) / v(base))
    let y21 = y21_all[2] * 1000
    set y21 = "$&y21"
    let g_in_all = real(-i(vbase) / v(base))
    let g_in = g_in_all[2] * 1000
    set g_in = "$&g_in"

    * Input capacitance in circuit, collector loaded by the line
    alterparam load_ohm = 25
    reset
    ac lin 3 59e9 60e9
    let c_in_all = imag(-i(vbase) / v(base))
    let c_in = c_in_all[2] / omega * 1e15
    set c_in = "$&c_in"

    * Output capacitance, base driven from the line
    alterparam load_ohm = 1m
    alterparam source_ohm = 25
    alterparam drive_base = 0
    alterparam drive_collector = 1
    reset
    ac lin 3 59e9 60e9
    let c_out_all = imag(-i(vcol) / v(col))
    let c_out = c_out_all[2] / omega * 1e15
    set c_out = "$&c_out"

    * Own output conductance, base shorted
    alterparam source_ohm = 1m
    reset
    ac lin 3 59e9 60e9
    let g_out_all = real(-i(vcol) / v(col))
    let g_out = g_out_all[2] * 1000

    echo "sweep   $n   $u   $ic   $y21   $g_in   $c_in   $c_out   $&g_out"
  end
end

* The row's point: ten units at the reference's density
alterparam units = 10
alterparam unit_ma = 0.65
alterparam source_ohm = 1m
alterparam load_ohm = 1m
alterparam drive_base = 1
alterparam drive_collector = 0
reset
ac lin 3 59e9 60e9
let y21_all = abs(i(vcol) / v(base))
let y21_10_ms = y21_all[2] * 1000
echo "y21_10_ms = $&y21_10_ms"
.endc

.end
