BRAND power-down bench
* ----------------------------------------------------------------------------
* power_down.sp    Settled supply and reference current with EN low
* ----------------------------------------------------------------------------
.include spice/brand_values.spice
.include spice/brand_coil.spice
.include spice/brand_bpda.spice

.param tramp = 5n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Three amplifiers side by side, each with its own supply feed of a bonded die
* and a reference with its own supply, so that each current can be read alone.
* Every supply ramps with EN already low.
VSUPD  supd  0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUPD  supd  vddd  0.3n
RSUPD  vddd  vddid 0.05
VSUPO  supo  0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUPO  supo  vddo  0.3n
RSUPO  vddo  vddio 0.05
VSUPF  supf  0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUPF  supf  vddf  0.3n
RSUPF  vddf  vddif 0.05

VREFD  refd  0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
VREFO  refo  0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
VREFF  reff  0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

* PTAT reference, 0.5 mA at 27 C, with a finite output resistance. It saturates
* at its supply as a PMOS source does, since the opened pin would otherwise
* read tens of volts.

* Disabled, its law times 0, with the pin current sensed
BREFD  refd  irefd i = 0*0.5m*(temper+273.15)/300.15*tanh(max(v(refd)-v(irefd), 0)/0.05)
RREFD  refd  irefd 50k
VPIND  irefd pind  0

* Left on, with EN low and with EN open
BREFO  refo  irefo i = 0.5m*(temper+273.15)/300.15*min(max(v(refo)/{vdd}, 0), 1)*tanh(max(v(refo)-v(irefo), 0)/0.05)
RREFO  refo  irefo 50k
BREFF  reff  ireff i = 0.5m*(temper+273.15)/300.15*min(max(v(reff)/{vdd}, 0), 1)*tanh(max(v(reff)-v(ireff), 0)/0.05)
RREFF  reff  ireff 50k

* ----------------------------------------------------------------------------
* Trim and enable
* ----------------------------------------------------------------------------

* Disabled reference and reference left on: code 3, EN low
RT1D   supd  trim1d 1k
RT0D   supd  trim0d 1k
REND   0     end   1k
RT1O   supo  trim1o 1k
RT0O   supo  trim0o 1k
RENO   0     eno   1k

* Floating EN: code 2, EN on the pin alone
RT1F   supf  trim1f 1k
RT0F   0     trim0f 1k

* ----------------------------------------------------------------------------
* Ports and amplifiers
* ----------------------------------------------------------------------------

RIND   rfind  0    50
ROUTD  rfoutd 0    50
XDUTD  rfind rfoutd pind trim1d trim0d end vddid 0 brand_bpda

RINO   rfino  0    50
ROUTO  rfouto 0    50
XDUTO  rfino rfouto irefo trim1o trim0o eno vddio 0 brand_bpda

RINF   rfinf  0    50
ROUTF  rfoutf 0    50
XDUTF  rfinf rfoutf ireff trim1f trim0f enf vddif 0 brand_bpda

.options method=gear

.control
set num_threads=1
save i(vsupd) i(vpind) i(vsupo) i(vrefo) i(vsupf) i(vreff) v(irefo) v(enf)
+ v(xdutf.xbias.enb) v(xdutd.vb) v(xdutf.vb)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* The windows start late because the leakage of the open-EN amplifier still
* creeps by a few tenths of a nA at 300 ns. With no tone, the step may grow to
* 1 ns once the ramp has settled.
tran 20p 400n 0 1n uic

* ----------------------------------------------------------------------------
* Settled currents
* ----------------------------------------------------------------------------

meas tran vdd_dis_early  avg i(vsupd) from=300n to=350n
meas tran vdd_dis_late   avg i(vsupd) from=350n to=400n
meas tran pin_dis_early  avg i(vpind) from=300n to=350n
meas tran pin_dis_late   avg i(vpind) from=350n to=400n
meas tran vdd_on_early   avg i(vsupo) from=300n to=350n
meas tran vdd_on_late    avg i(vsupo) from=350n to=400n
meas tran ref_on_early   avg i(vrefo) from=300n to=350n
meas tran ref_on_late    avg i(vrefo) from=350n to=400n
meas tran vdd_float_early avg i(vsupf) from=300n to=350n
meas tran vdd_float_late  avg i(vsupf) from=350n to=400n
meas tran ref_float_early avg i(vreff) from=300n to=350n
meas tran ref_float_late  avg i(vreff) from=350n to=400n

meas tran iref_on_v    find v(irefo)            at=400n
meas tran en_float_v   find v(enf)              at=400n
meas tran enb_float_v  find v(xdutf.xbias.enb)  at=400n
meas tran vb_dis_v     find v(xdutd.vb)         at=400n
meas tran vb_float_v   find v(xdutf.vb)         at=400n

let dis_early   = 1e6*(abs(vdd_dis_early) + abs(pin_dis_early))
let dis_late    = 1e6*(abs(vdd_dis_late) + abs(pin_dis_late))
let on_early    = 1e6*(abs(vdd_on_early) + abs(ref_on_early))
let on_late     = 1e6*(abs(vdd_on_late) + abs(ref_on_late))
let float_early = 1e6*(abs(vdd_float_early) + abs(ref_float_early))
let float_late  = 1e6*(abs(vdd_float_late) + abs(ref_float_late))

let pd_vdd_ua       = 1e6*abs(vdd_dis_late)
let pd_pin_ua       = 1e6*abs(pin_dis_late)
let pd_iref_vdd_ua  = 1e6*abs(vdd_on_late)
let pd_iref_ref_ua  = 1e6*abs(ref_on_late)
let pd_float_vdd_ua = 1e6*abs(vdd_float_late)
let pd_float_ref_ua = 1e6*abs(ref_float_late)

* Window agreement, within 2 % or 1 nA
let dis_settle_ua   = abs(dis_late - dis_early)
let on_settle_ua    = abs(on_late - on_early)
let float_settle_ua = abs(float_late - float_early)
let dis_settled     = dis_settle_ua le max(0.02*dis_late, 1e-3)
let on_settled      = on_settle_ua le max(0.02*on_late, 1e-3)
let float_settled   = float_settle_ua le max(0.02*float_late, 1e-3)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

print pd_vdd_ua pd_pin_ua pd_iref_vdd_ua pd_iref_ref_ua pd_float_vdd_ua pd_float_ref_ua
print iref_on_v en_float_v enb_float_v vb_dis_v vb_float_v
print dis_settle_ua on_settle_ua float_settle_ua dis_settled on_settled float_settled

* A figure is withheld unless its two windows agree
if dis_settled
  let pd_current_ua = dis_late
  print pd_current_ua
else
  echo "pd_current_ua withheld: the windows disagree"
end
if on_settled
  let pd_iref_on_ua = on_late
  print pd_iref_on_ua
else
  echo "pd_iref_on_ua withheld: the windows disagree"
end
if float_settled
  let pd_float_current_ua = float_late
  print pd_float_current_ua
else
  echo "pd_float_current_ua withheld: the windows disagree"
end
.endc
.end
