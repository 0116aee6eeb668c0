BRAND 60 GHz power bench
* ----------------------------------------------------------------------------
* brand60_power.sp    Settled supply power of the 60 GHz variant
* ----------------------------------------------------------------------------
.include spice/brand60_values.spice
.include spice/brand_coil.spice
.include spice/brand60_bpda.spice

.param tramp = 5n
.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Supply, reference and trim
* ----------------------------------------------------------------------------

* Supply feed of a bonded die, so that the on-chip decoupling is the RF ground
VSUP   sup   0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUP   sup   vdd   0.3n
RSUP   vdd   vddi  0.05

* PTAT reference, 0.5 mA at 27 C, with a finite output resistance. It follows
* the supply ramp, since a real reference cannot deliver before its supply,
* and saturates at its supply as a PMOS source does.
BREF   sup   iref  i = 0.5m*(temper+273.15)/300.15*min(max(v(sup)/{vdd}, 0), 1)*tanh(max(v(sup)-v(iref), 0)/0.05)
RREF   sup   iref  50k

* Trim code 2, enabled
RT1    sup   trim1 1k
RT0    0     trim0 1k
REN    sup   en    1k

* ----------------------------------------------------------------------------
* Ports and amplifier
* ----------------------------------------------------------------------------

RIN    rfin  0     50
ROUT   rfout 0     50
XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand60_bpda

.options method=gear

.control
set num_threads=1
save i(vsup) i(l.xdut.xlea.l1) i(l.xdut.xleb.l1)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

tran 20p 200n 0 50p uic

* ----------------------------------------------------------------------------
* Settled currents
* ----------------------------------------------------------------------------

meas tran supply_early avg i(vsup)                      from=150n to=175n
meas tran supply_late  avg i(vsup)                      from=175n to=200n
meas tran cell_a_late  avg i(l.xdut.xlea.l1) from=175n to=200n
meas tran cell_b_late  avg i(l.xdut.xleb.l1) from=175n to=200n

let supply_current_ma = -1e3*supply_late
let supply_power_mw   = vsupply*supply_current_ma
let i_cell_a_ma       = 1e3*cell_a_late
let i_cell_b_ma       = 1e3*cell_b_late
let settle_check_pct  = 100*abs(supply_late/supply_early - 1)

print supply_power_mw supply_current_ma i_cell_a_ma i_cell_b_ma settle_check_pct
.endc
.end
