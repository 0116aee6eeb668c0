BRAND 60 GHz function bench
* ----------------------------------------------------------------------------
* brand60_function.sp    Gain at 60 GHz after power-up and bias settling
* ----------------------------------------------------------------------------
.include spice/brand60_values.spice
.include spice/brand_coil.spice
.include spice/brand60_bpda.spice

* ----------------------------------------------------------------------------
* Timing and tone
* ----------------------------------------------------------------------------

* The tone starts late enough for slow_cold, where the reference current is
* lowest and the bias nets charge slowest. The settling check confirms it.
* Steps of 0.4 ps give about as many a period as the K-band bench's 1 ps at
* 26 GHz. At 0.2 ps the gain at tt read 0.003 dB higher (hand run of this
* deck).
.param tramp  = 5n
.param tstart = 150n
.param tstop  = 160n
.param tstep  = 0.4p
.param ftone  = 60g
.param ptone  = -30
.param nrise  = 10
.param trise  = {nrise/ftone}
.param vopen  = {2*sqrt(2*50*1e-3*10**(ptone/10))}

.csparam tstart = {tstart}
.csparam tstop  = {tstop}
.csparam tstep  = {tstep}
.csparam ftone  = {ftone}
.csparam vopen  = {vopen}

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
* Tone source, load and amplifier
* ----------------------------------------------------------------------------

* Raised-cosine envelope over the first periods, so the tone has no step
BTONE  src   0     v = {vopen}*sin(6.283185307*{ftone}*(time-{tstart}))
+                  *(time < {tstart} ? 0 : time > {tstart+trise} ? 1
+                  : 0.5 - 0.5*cos(3.141592654*(time-{tstart})/{trise}))
RSRC   src   rfin  50
ROUT   rfout 0     50

XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand60_bpda

.options method=trap

.control
set num_threads=1
save v(rfout) i(l.xdut.xlea.l1) i(l.xdut.xleb.l1)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* The power-up runs under the step limit of tstop/50. The run is stopped 1 ns
* ahead of the tone and resumed with the limit back at tstep, because resume
* reads the limit again. The settling window before the tone averages a DC
* current, which the coarse steps serve.
let tfine = tstart - 1n
set nostepsizelimit
stop when time gt $&tfine
tran $&tstep $&tstop 0 uic
delete all
unset nostepsizelimit
resume

* ----------------------------------------------------------------------------
* Bias settling
* ----------------------------------------------------------------------------

* Windows of 5 ns (300 tone periods), one before the tone and one ending the
* run, and one of 10 ns that ends 15 ns before the tone. Settling is judged on
* the two windows without the tone, because at -40 C with fast HBTs the tone
* rectifies about 1 % of cell A's current (0.002 % with the tone at -60 dBm,
* slow MOS, fast HBT cold crossing, by hand). The early window is 10 ns long
* because meas avg fails on a window that holds a single coarse step.
let tearly = tstart - 25n
let tdrift = tstart - 15n
let tpre   = tstart - 300/ftone
let tlast  = tstop - 300/ftone
meas tran cell_a_early avg i(l.xdut.xlea.l1) from=$&tearly to=$&tdrift
meas tran cell_b_early avg i(l.xdut.xleb.l1) from=$&tearly to=$&tdrift
meas tran cell_a_pre   avg i(l.xdut.xlea.l1) from=$&tpre   to=$&tstart
meas tran cell_b_pre   avg i(l.xdut.xleb.l1) from=$&tpre   to=$&tstart
meas tran cell_a_last  avg i(l.xdut.xlea.l1) from=$&tlast  to=$&tstop
meas tran cell_b_last  avg i(l.xdut.xleb.l1) from=$&tlast  to=$&tstop

let i_cell_a_ma         = 1e3*cell_a_pre
let i_cell_b_ma         = 1e3*cell_b_pre
let i_cell_a_tone_ma    = 1e3*cell_a_last
let i_cell_b_tone_ma    = 1e3*cell_b_last
let i_cell_a_tone_pct   = 100*(cell_a_last/cell_a_pre - 1)
let i_cell_b_tone_pct   = 100*(cell_b_last/cell_b_pre - 1)
let i_cell_a_settle_pct = 100*abs(cell_a_early/cell_a_pre - 1)
let i_cell_b_settle_pct = 100*abs(cell_b_early/cell_b_pre - 1)
let settled             = (i_cell_a_settle_pct lt 1) & (i_cell_b_settle_pct lt 1)

* ----------------------------------------------------------------------------
* Gain by Fourier component
* ----------------------------------------------------------------------------

let phase  = 2*pi*ftone*(time - tstart)
let vout_s = v(rfout)*sin(phase)
let vout_c = v(rfout)*cos(phase)

* Two windows of 2 ns (120 periods) each, the later one ending the run
let tw1 = tstop - 240/ftone
let tw2 = tstop - 120/ftone
meas tran sine_1   avg vout_s from=$&tw1 to=$&tw2
meas tran cosine_1 avg vout_c from=$&tw1 to=$&tw2
meas tran sine_2   avg vout_s from=$&tw2 to=$&tstop
meas tran cosine_2 avg vout_c from=$&tw2 to=$&tstop

* Reference amplitude is half the open-circuit amplitude, the available power
let gain_window1_db       = 20*log10(2*sqrt(sine_1^2 + cosine_1^2)/(vopen/2))
let gain_window2_db       = 20*log10(2*sqrt(sine_2^2 + cosine_2^2)/(vopen/2))
let gain_windows_delta_db = abs(gain_window2_db - gain_window1_db)

* ----------------------------------------------------------------------------
* Step check
* ----------------------------------------------------------------------------

let steps = time[1,length(time)-1] - time[0,length(time)-2]
let tone  = time[1,length(time)-1] gt tstart
let tone_step_max_ps = 1e12*vecmax(steps*tone)
let step_count       = length(time)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

print i_cell_a_ma i_cell_b_ma i_cell_a_tone_ma i_cell_b_tone_ma i_cell_a_tone_pct i_cell_b_tone_pct
print i_cell_a_settle_pct i_cell_b_settle_pct settled
print gain_window1_db gain_window2_db gain_windows_delta_db tone_step_max_ps step_count

* The gain is not reported unless the bias had settled and both windows agree
if settled & (gain_windows_delta_db lt 0.1)
  let gain_60g_db = gain_window2_db
  print gain_60g_db
else
  echo "gain_60g_db withheld: bias not settled or windows disagree"
end
.endc
.end
