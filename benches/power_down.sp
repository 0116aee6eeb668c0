BRAND power-down bench
* ----------------------------------------------------------------------------
* power_down.sp    Settled supply and reference current with EN low
* ----------------------------------------------------------------------------
.include spice/brand_values.spice
.include spice/brand_coil.spice
.include spice/brand_bpda.spice

.param tramp    = 5n
.param vref_high = 3.3

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Six amplifiers side by side, each with its own supply feed of a bonded die
* and a reference with its own supply, so that each current can be read alone.
* Every supply ramps with EN already low.
VSUPD3 supd3 0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUPD3 supd3 vddd3 0.3n
RSUPD3 vddd3 vddid3 0.05
VSUPD0 supd0 0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUPD0 supd0 vddd0 0.3n
RSUPD0 vddd0 vddid0 0.05
VSUPO3 supo3 0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUPO3 supo3 vddo3 0.3n
RSUPO3 vddo3 vddio3 0.05
VSUPO0 supo0 0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUPO0 supo0 vddo0 0.3n
RSUPO0 vddo0 vddio0 0.05
VSUPF  supf  0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUPF  supf  vddf  0.3n
RSUPF  vddf  vddif 0.05
VSUPH  suph  0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUPH  suph  vddh  0.3n
RSUPH  vddh  vddih 0.05

VREFD3 refd3 0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
VREFD0 refd0 0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
VREFO3 refo3 0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
VREFO0 refo0 0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
VREFF  reff  0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
VREFH  refh  0     pwl(0 0 0.2n 0 {0.2n+tramp} {vref_high})

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

* PTAT reference, 0.5 mA at 27 C, with a finite output resistance. It saturates
* at its supply as a PMOS source does, since the opened pin would otherwise
* read tens of volts.

* Disabled, its law times 0, with the pin current sensed
BREFD3 refd3 irefd3 i = 0*0.5m*(temper+273.15)/300.15*tanh(max(v(refd3)-v(irefd3), 0)/0.05)
RREFD3 refd3 irefd3 50k
VPIND3 irefd3 pind3 0
BREFD0 refd0 irefd0 i = 0*0.5m*(temper+273.15)/300.15*tanh(max(v(refd0)-v(irefd0), 0)/0.05)
RREFD0 refd0 irefd0 50k
VPIND0 irefd0 pind0 0

* Left on from VDD, with EN low and with EN open
BREFO3 refo3 irefo3 i = 0.5m*(temper+273.15)/300.15*min(max(v(refo3)/{vdd}, 0), 1)*tanh(max(v(refo3)-v(irefo3), 0)/0.05)
RREFO3 refo3 irefo3 50k
BREFO0 refo0 irefo0 i = 0.5m*(temper+273.15)/300.15*min(max(v(refo0)/{vdd}, 0), 1)*tanh(max(v(refo0)-v(irefo0), 0)/0.05)
RREFO0 refo0 irefo0 50k
BREFF  reff  ireff  i = 0.5m*(temper+273.15)/300.15*min(max(v(reff)/{vdd}, 0), 1)*tanh(max(v(reff)-v(ireff), 0)/0.05)
RREFF  reff  ireff  50k

* Left on from a 3.3 V domain
BREFH  refh  irefh  i = 0.5m*(temper+273.15)/300.15*min(max(v(refh)/{vref_high}, 0), 1)*tanh(max(v(refh)-v(irefh), 0)/0.05)
RREFH  refh  irefh  50k

* ----------------------------------------------------------------------------
* Trim and enable
* ----------------------------------------------------------------------------

* Codes 3 and 0 against the trim pins' pulls, EN low
RT1D3  supd3 trim1d3 1k
RT0D3  supd3 trim0d3 1k
REND3  0     end3    1k
RT1D0  0     trim1d0 1k
RT0D0  0     trim0d0 1k
REND0  0     end0    1k
RT1O3  supo3 trim1o3 1k
RT0O3  supo3 trim0o3 1k
RENO3  0     eno3    1k
RT1O0  0     trim1o0 1k
RT0O0  0     trim0o0 1k
RENO0  0     eno0    1k
RT1H   suph  trim1h  1k
RT0H   suph  trim0h  1k
RENH   0     enh     1k

* Floating EN: code 2, EN on the pin alone
RT1F   supf  trim1f 1k
RT0F   0     trim0f 1k

* ----------------------------------------------------------------------------
* Ports and amplifiers
* ----------------------------------------------------------------------------

RIND3  rfind3  0   50
ROUTD3 rfoutd3 0   50
XDUTD3 rfind3 rfoutd3 pind3 trim1d3 trim0d3 end3 vddid3 0 brand_bpda

RIND0  rfind0  0   50
ROUTD0 rfoutd0 0   50
XDUTD0 rfind0 rfoutd0 pind0 trim1d0 trim0d0 end0 vddid0 0 brand_bpda

RINO3  rfino3  0   50
ROUTO3 rfouto3 0   50
XDUTO3 rfino3 rfouto3 irefo3 trim1o3 trim0o3 eno3 vddio3 0 brand_bpda

RINO0  rfino0  0   50
ROUTO0 rfouto0 0   50
XDUTO0 rfino0 rfouto0 irefo0 trim1o0 trim0o0 eno0 vddio0 0 brand_bpda

RINF   rfinf   0   50
ROUTF  rfoutf  0   50
XDUTF  rfinf rfoutf ireff trim1f trim0f enf vddif 0 brand_bpda

RINH   rfinh   0   50
ROUTH  rfouth  0   50
XDUTH  rfinh rfouth irefh trim1h trim0h enh vddih 0 brand_bpda

.options method=gear

.control
set num_threads=1
save i(vsupd3) i(vpind3) i(vsupd0) i(vpind0) i(vsupo3) i(vrefo3) i(vsupo0) i(vrefo0)
+ i(vsupf) i(vreff) i(vsuph) i(vrefh)
+ v(irefo3) v(irefh) v(enf) v(xdutf.xbias.enb) v(xdutd3.vb) v(xdutf.vb) v(xduth.vb)
+ v(xduth.xbias.swg)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* The switch's gate follows the pin through 1.2 Mohm and about 0.5 pF, so the
* pin current still falls by a few nA a microsecond after power-up at
* slow_cold. The windows are read after about ten of those time constants.
* With no tone, the step may grow to 20 ns once the ramp has settled.
tran 20p 10u 0 20n uic

* ----------------------------------------------------------------------------
* Settled currents
* ----------------------------------------------------------------------------

* Each figure is the sum of the amplifier's VDD current and its reference's
meas tran vdd_d3_early avg i(vsupd3) from=8u to=9u
meas tran vdd_d3_late  avg i(vsupd3) from=9u to=10u
meas tran pin_d3_early avg i(vpind3) from=8u to=9u
meas tran pin_d3_late  avg i(vpind3) from=9u to=10u
meas tran vdd_d0_early avg i(vsupd0) from=8u to=9u
meas tran vdd_d0_late  avg i(vsupd0) from=9u to=10u
meas tran pin_d0_early avg i(vpind0) from=8u to=9u
meas tran pin_d0_late  avg i(vpind0) from=9u to=10u
meas tran vdd_o3_early avg i(vsupo3) from=8u to=9u
meas tran vdd_o3_late  avg i(vsupo3) from=9u to=10u
meas tran ref_o3_early avg i(vrefo3) from=8u to=9u
meas tran ref_o3_late  avg i(vrefo3) from=9u to=10u
meas tran vdd_o0_early avg i(vsupo0) from=8u to=9u
meas tran vdd_o0_late  avg i(vsupo0) from=9u to=10u
meas tran ref_o0_early avg i(vrefo0) from=8u to=9u
meas tran ref_o0_late  avg i(vrefo0) from=9u to=10u
meas tran vdd_f_early  avg i(vsupf)  from=8u to=9u
meas tran vdd_f_late   avg i(vsupf)  from=9u to=10u
meas tran ref_f_early  avg i(vreff)  from=8u to=9u
meas tran ref_f_late   avg i(vreff)  from=9u to=10u
meas tran vdd_h_early  avg i(vsuph)  from=8u to=9u
meas tran vdd_h_late   avg i(vsuph)  from=9u to=10u
meas tran ref_h_early  avg i(vrefh)  from=8u to=9u
meas tran ref_h_late   avg i(vrefh)  from=9u to=10u

meas tran iref_on_v    find v(irefo3)           at=10u
meas tran iref_high_v  find v(irefh)            at=10u
meas tran swg_high_v   find v(xduth.xbias.swg)  at=10u
meas tran en_float_v   find v(enf)              at=10u
meas tran enb_float_v  find v(xdutf.xbias.enb)  at=10u
meas tran vb_dis_v     find v(xdutd3.vb)        at=10u
meas tran vb_float_v   find v(xdutf.vb)         at=10u
meas tran vb_high_v    find v(xduth.vb)         at=10u

let d3_early = 1e6*(abs(vdd_d3_early) + abs(pin_d3_early))
let d3_late  = 1e6*(abs(vdd_d3_late) + abs(pin_d3_late))
let d0_early = 1e6*(abs(vdd_d0_early) + abs(pin_d0_early))
let d0_late  = 1e6*(abs(vdd_d0_late) + abs(pin_d0_late))
let o3_early = 1e6*(abs(vdd_o3_early) + abs(ref_o3_early))
let o3_late  = 1e6*(abs(vdd_o3_late) + abs(ref_o3_late))
let o0_early = 1e6*(abs(vdd_o0_early) + abs(ref_o0_early))
let o0_late  = 1e6*(abs(vdd_o0_late) + abs(ref_o0_late))
let f_early  = 1e6*(abs(vdd_f_early) + abs(ref_f_early))
let f_late   = 1e6*(abs(vdd_f_late) + abs(ref_f_late))
let h_early  = 1e6*(abs(vdd_h_early) + abs(ref_h_early))
let h_late   = 1e6*(abs(vdd_h_late) + abs(ref_h_late))

let pd_vdd_code3_ua      = 1e6*abs(vdd_d3_late)
let pd_pin_code3_ua      = 1e6*abs(pin_d3_late)
let pd_current_code0_ua  = d0_late
let pd_current_code3_ua  = d3_late
let pd_iref_on_code0_ua  = o0_late
let pd_iref_on_code3_ua  = o3_late
let pd_iref_high_vdd_ua  = 1e6*abs(vdd_h_late)
let pd_iref_high_ref_ua  = 1e6*abs(ref_h_late)
let pd_float_vdd_ua      = 1e6*abs(vdd_f_late)
let pd_float_ref_ua      = 1e6*abs(ref_f_late)

* Window agreement, within 2 % or 1 nA
let d3_settled = abs(d3_late - d3_early) le max(0.02*d3_late, 1e-3)
let d0_settled = abs(d0_late - d0_early) le max(0.02*d0_late, 1e-3)
let o3_settled = abs(o3_late - o3_early) le max(0.02*o3_late, 1e-3)
let o0_settled = abs(o0_late - o0_early) le max(0.02*o0_late, 1e-3)
let f_settled  = abs(f_late - f_early) le max(0.02*f_late, 1e-3)
let h_settled  = abs(h_late - h_early) le max(0.02*h_late, 1e-3)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

print pd_vdd_code3_ua pd_pin_code3_ua pd_current_code0_ua pd_current_code3_ua
print pd_iref_on_code0_ua pd_iref_on_code3_ua pd_iref_high_vdd_ua pd_iref_high_ref_ua
print pd_float_vdd_ua pd_float_ref_ua
print iref_on_v iref_high_v swg_high_v en_float_v enb_float_v vb_dis_v vb_float_v vb_high_v
print d3_settled d0_settled o3_settled o0_settled f_settled h_settled

* A figure is withheld unless its two windows agree, at both codes where
* there are two
if d3_settled & d0_settled
  let pd_current_ua = max(d3_late, d0_late)
  print pd_current_ua
else
  echo "pd_current_ua withheld: the windows disagree"
end
if o3_settled & o0_settled
  let pd_iref_on_ua = max(o3_late, o0_late)
  print pd_iref_on_ua
else
  echo "pd_iref_on_ua withheld: the windows disagree"
end
if f_settled
  let pd_float_current_ua = f_late
  print pd_float_current_ua
else
  echo "pd_float_current_ua withheld: the windows disagree"
end
if h_settled
  let pd_iref_high_ua = h_late
  print pd_iref_high_ua
else
  echo "pd_iref_high_ua withheld: the windows disagree"
end
.endc
.end
