BRAND power-up bench
* ----------------------------------------------------------------------------
* power_up.sp    Supply ramp with EN tied high and the reference on 3.3 V
* ----------------------------------------------------------------------------
.include spice/brand_values.spice
.include spice/brand_coil.spice
.include spice/brand_bpda.spice

.param vref_high = 3.3
.param tref      = 5n
.param tdelay    = 5u
.param tramp     = 100n
.param tstop     = 8u

.csparam tdelay = {tdelay}
.csparam tramp  = {tramp}
.csparam tstop  = {tstop}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Two amplifiers ramp VDD together with EN tied to it. The first one's
* reference runs from a 3.3 V domain that comes up 5 us before VDD starts,
* several time constants of the switch's gate, so its pin stands at 3.3 V with
* the switch's gate beside it as VDD ramps. The second one's reference runs
* from VDD. A third one, as the second but with both trim pins open, shows
* how soon the pins' pulls give code 2.
VSUPH  suph  0     pwl(0 0 {tdelay} 0 {tdelay+tramp} {vdd})
LSUPH  suph  vddh  0.3n
RSUPH  vddh  vddih 0.05
VSUPV  supv  0     pwl(0 0 {tdelay} 0 {tdelay+tramp} {vdd})
LSUPV  supv  vddv  0.3n
RSUPV  vddv  vddiv 0.05
VSUPO  supo  0     pwl(0 0 {tdelay} 0 {tdelay+tramp} {vdd})
LSUPO  supo  vddo  0.3n
RSUPO  vddo  vddio 0.05
VREFH  refh  0     pwl(0 0 {tref} {vref_high})

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

* PTAT reference, 0.5 mA at 27 C, saturating at its supply as a PMOS source
* does. Neither has a parallel resistance here, so both give the same current
* into the pin and the two cell currents compare the amplifiers alone.
BREFH  refh  irefh i = 0.5m*(temper+273.15)/300.15*min(max(v(refh)/{vref_high}, 0), 1)*tanh(max(v(refh)-v(irefh), 0)/0.05)
BREFV  supv  irefv i = 0.5m*(temper+273.15)/300.15*min(max(v(supv)/{vdd}, 0), 1)*tanh(max(v(supv)-v(irefv), 0)/0.05)
BREFO  supo  irefo i = 0.5m*(temper+273.15)/300.15*min(max(v(supo)/{vdd}, 0), 1)*tanh(max(v(supo)-v(irefo), 0)/0.05)

* ----------------------------------------------------------------------------
* Trim, enable and amplifiers
* ----------------------------------------------------------------------------

* Code 2, EN tied to VDD through the pad wiring
RT1H   suph  trim1h 1k
RT0H   0     trim0h 1k
RENH   suph  enh    1k
RT1V   supv  trim1v 1k
RT0V   0     trim0v 1k
RENV   supv  env    1k
RENO   supo  eno    1k

RINH   rfinh   0   50
ROUTH  rfouth  0   50
XDUTH  rfinh rfouth irefh trim1h trim0h enh vddih 0 brand_bpda

RINV   rfinv   0   50
ROUTV  rfoutv  0   50
XDUTV  rfinv rfoutv irefv trim1v trim0v env vddiv 0 brand_bpda

RINO   rfino   0   50
ROUTO  rfouto  0   50
XDUTO  rfino rfouto irefo trim1o trim0o eno vddio 0 brand_bpda

.options method=gear

.control
set num_threads=1
save v(irefh) v(irefv) v(xduth.xbias.swg) v(suph)
+ i(l.xduth.xlea.l1) i(l.xduth.xleb.l1) i(l.xdutv.xlea.l1) i(l.xdutv.xleb.l1)
+ i(l.xduto.xlea.l1) i(l.xduto.xleb.l1) v(trim1o) v(trim0o)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

tran 20p $&tstop 0 20n uic

* ----------------------------------------------------------------------------
* Cell currents
* ----------------------------------------------------------------------------

let cells_high = i(l.xduth.xlea.l1) + i(l.xduth.xleb.l1)
let cells_vdd  = i(l.xdutv.xlea.l1) + i(l.xdutv.xleb.l1)
let tend   = tstop
let tmid   = tstop - 0.5u
let tstart = tstop - 1u
meas tran high_early avg cells_high from=$&tstart to=$&tmid
meas tran high_late  avg cells_high from=$&tmid to=$&tend
meas tran vdd_early  avg cells_vdd  from=$&tstart to=$&tmid
meas tran vdd_late   avg cells_vdd  from=$&tmid to=$&tend
meas tran iref_high_v find v(irefh) at=$&tend
meas tran iref_vdd_v  find v(irefv) at=$&tend
meas tran swg_v       find v(xduth.xbias.swg) at=$&tend
meas tran iref_pre_v  find v(irefh) at=$&tdelay
meas tran swg_pre_v   find v(xduth.xbias.swg) at=$&tdelay

let i_cells_high_ma = 1e3*high_late
let i_cells_vdd_ma  = 1e3*vdd_late

* Settling: the last time that the 3.3 V case stands 1 % off its final value,
* from VDD reaching 90 %
let off_1pct = abs(cells_high/high_late - 1) gt 0.01
let t90 = tdelay + 0.9*tramp
let power_up_settle_ns = 1e9*(vecmax(time*off_1pct) - t90)

* The same for open trim pins against the driven code 2
let cells_open = i(l.xduto.xlea.l1) + i(l.xduto.xleb.l1)
let open_off_1pct = abs(cells_open/vdd_late - 1) gt 0.01
let open_trim_settle_ns = 1e9*(vecmax(time*open_off_1pct) - t90)
meas tran open_late avg cells_open from=$&tmid to=$&tend
meas tran trim1_open_v find v(trim1o) at=$&tend
meas tran trim0_open_v find v(trim0o) at=$&tend
let open_trim_error_pct = 100*abs(open_late/vdd_late - 1)

* Window agreement, within 0.1 %
let high_settled = abs(high_late/high_early - 1) le 1e-3
let vdd_settled  = abs(vdd_late/vdd_early - 1) le 1e-3

print i_cells_high_ma i_cells_vdd_ma iref_high_v iref_vdd_v swg_v iref_pre_v swg_pre_v
print power_up_settle_ns open_trim_settle_ns open_trim_error_pct trim1_open_v trim0_open_v
print high_settled vdd_settled

if high_settled & vdd_settled
  let power_up_error_pct = 100*abs(high_late/vdd_late - 1)
  print power_up_error_pct
else
  echo "power_up_error_pct withheld: the windows disagree"
end
.endc
.end
