BRAND isolation bench
* ----------------------------------------------------------------------------
* isolation.sp    S-parameters in band with the amplifier powered down
* ----------------------------------------------------------------------------
.include spice/brand_values.spice
.include spice/brand_coil.spice
.include spice/brand_bpda.spice

.csparam vsupply = {vdd}

* ----------------------------------------------------------------------------
* Supply, reference and trim
* ----------------------------------------------------------------------------

* Supply feed of a bonded die, so that the on-chip decoupling is the RF ground
VSUP   sup   0     {vdd}
LSUP   sup   vdd   0.3n
RSUP   vdd   vddi  0.05
* PTAT reference left on, saturating at its supply as a PMOS source does
BREF   sup   iref  i = 0.5m*(temper+273.15)/300.15*tanh(max(v(sup)-v(iref), 0)/0.05)
RREF   sup   iref  50k
* Trim code 2, EN low
RT1    sup   trim1 1k
RT0    0     trim0 1k
REN    0     en    1k

* ----------------------------------------------------------------------------
* Ports and amplifier
* ----------------------------------------------------------------------------

V1     rfin  0     dc 0 ac 1 portnum 1 z0 50
V2     rfout 0     dc 0 ac 0 portnum 2 z0 50
XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand_bpda

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Bias state
* ----------------------------------------------------------------------------

* No Touchstone file is written unless the bias nets sit at their power-down
* levels with both cells off, so that the reading fails otherwise.
op
let pd_enb_v     = v(xdut.xbias.enb)
let pd_vb_v      = v(xdut.vb)
let pd_base_v    = max(v(xdut.a1), v(xdut.b1))
let pd_supply_ua = -1e6*i(vsup)
print pd_enb_v pd_vb_v pd_base_v pd_supply_ua
let powered_down = (pd_enb_v gt 0.9*vsupply) & (pd_vb_v lt 0.01) & (pd_base_v lt 0.01)

* ----------------------------------------------------------------------------
* S-parameters
* ----------------------------------------------------------------------------

if powered_down
  sp lin 111 20e9 31e9 0
  let Rbase = 50
  wrs2p brand_off.s2p
else
  echo "bias not powered down, no Touchstone file written"
end
.endc
.end
