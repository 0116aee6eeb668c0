BRAND power-down entry bench
* ----------------------------------------------------------------------------
* pd_entry.sp    Supply and reference current after EN falls
* ----------------------------------------------------------------------------
.include spice/brand_values.spice
.include spice/brand_coil.spice
.include spice/brand_bpda.spice

.param tramp = 5n
.param tfall = 1u
.param tedge = 100p
.param tstop = 4u

.csparam tfall = {tfall}
.csparam tstop = {tstop}
.csparam half  = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies, reference and trim
* ----------------------------------------------------------------------------

* Supply feed of a bonded die, and a reference with a supply of its own on
* the same rail, so that each current can be read alone
VSUP   sup   0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUP   sup   vdd   0.3n
RSUP   vdd   vddi  0.05
VREF   ref   0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})

* PTAT reference, 0.5 mA at 27 C, with a finite output resistance, saturating
* at its supply as a PMOS source does
BREF   ref   iref  i = 0.5m*(temper+273.15)/300.15*min(max(v(ref)/{vdd}, 0), 1)*tanh(max(v(ref)-v(iref), 0)/0.05)
RREF   ref   iref  50k

* Code 3, the most fingers on
RT1    sup   trim1 1k
RT0    sup   trim0 1k

* EN high with the supply, then low after the amplifier has settled
VEN    drive 0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd} {tfall} {vdd} {tfall+tedge} 0)
REN    drive en    1k

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
RIN    rfin  0     50
ROUT   rfout 0     50
XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand_bpda

.options method=gear

.control
set num_threads=1
save i(vsup) i(vref) v(en) v(iref) v(xdut.xbias.swg) v(xdut.vb)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

tran 20p $&tstop 0 5n uic

* ----------------------------------------------------------------------------
* Entry time
* ----------------------------------------------------------------------------

* From EN crossing VDD/2 until the supply and reference currents together
* stay under 10 uA
meas tran en_cross when v(en)=$&half fall=1
let total = abs(i(vsup)) + abs(i(vref))
let above = total gt 10u
let last_above = vecmax(time*above)
let total_end_ua = 1e6*total[length(total)-1]
meas tran on_current avg i(vsup) from=0.8u to=0.9u
meas tran iref_end_v find v(iref) at=$&tstop
meas tran swg_end_v  find v(xdut.xbias.swg) at=$&tstop
let i_supply_on_ma = -1e3*on_current

print i_supply_on_ma total_end_ua iref_end_v swg_end_v

if total_end_ua lt 10
  let pd_entry_ns = 1e9*(last_above - en_cross)
  print pd_entry_ns
else
  echo "pd_entry_ns withheld: the currents are still over 10 uA at the end"
end
.endc
.end
