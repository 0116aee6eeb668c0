BRAND 60 GHz wake-up bench
* ----------------------------------------------------------------------------
* brand60_wake.sp    Gain of a 60 GHz tone over two wake-ups from power-down
* ----------------------------------------------------------------------------
.include spice/brand60_values.spice
.include spice/brand_coil.spice
.include spice/brand60_bpda.spice

* ----------------------------------------------------------------------------
* Timing and tone
* ----------------------------------------------------------------------------

* The first wake-up starts once the supply ramp has settled. Each on-interval
* confirms settling for wake-ups up to about 110 ns, and a slower one fails
* the reading's settling test. The second power-down is several time
* constants of the cell bases' discharge through their feeds.
.param tramp = 5n
.param ten1  = 15n
.param ton   = 170n
.param toff  = 50n
.param tedge = 100p
.param ten2  = {ten1 + ton + toff}
.param tstop = {ten2 + ton}

* Steps of 1.4 ps, with the truncation error relaxed so that the limit rather
* than the tone sets them. Against 0.425 ps steps at the default trtol, over
* the first 90 ns of a wake-up at tt, the 1 dB time came 0.35 ns early and the
* settled gain 0.07 dB low (hand runs of this deck cut to that stretch).
* Steps of 1.7 ps, the K-band bench's 4 ps scaled to the tone, read it
* 0.12 dB low and saved about a tenth of the CPU time.
.param tstep = 1.4p
.param ftone = 60g
.param ptone = -30
.param nrise = 10
.param trise = {nrise/ftone}
.param vopen = {2*sqrt(2*50*1e-3*10**(ptone/10))}

.csparam ten1  = {ten1}
.csparam ten2  = {ten2}
.csparam toff1 = {ten1 + ton}
.csparam tstop = {tstop}
.csparam tstep = {tstep}

* ----------------------------------------------------------------------------
* Supply, reference and trim
* ----------------------------------------------------------------------------

* Supply feed of a bonded die, so that the on-chip decoupling is the RF ground
VSUP   sup   0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUP   sup   vdd   0.3n
RSUP   vdd   vddi  0.05

* PTAT reference, 0.5 mA at 27 C, with a finite output resistance. It follows
* the supply ramp and saturates at its supply as a PMOS source does.
BREF   sup   iref  i = 0.5m*(temper+273.15)/300.15*min(max(v(sup)/{vdd}, 0), 1)*tanh(max(v(sup)-v(iref), 0)/0.05)
RREF   sup   iref  50k

* Trim code 2
RT1    sup   trim1 1k
RT0    0     trim0 1k

* EN low through the supply ramp, then high, low and high again
VEN    drive 0     pwl(0 0 {ten1} 0 {ten1+tedge} {vdd} {ten1+ton} {vdd} {ten1+ton+tedge} 0
+                      {ten2} 0 {ten2+tedge} {vdd})
REN    drive en    1k

* ----------------------------------------------------------------------------
* Tone source, load and amplifier
* ----------------------------------------------------------------------------

* Raised-cosine envelope over the first periods, so the tone has no step
BTONE  src   0     v = {vopen}*sin(6.283185307*{ftone}*time)
+                  *(time > {trise} ? 1 : 0.5 - 0.5*cos(3.141592654*time/{trise}))
RSRC   src   rfin  50
ROUT   rfout 0     50

XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand60_bpda

.options method=trap trtol=100

.control
set num_threads=1
save v(src) v(rfout) v(en) v(sup) v(xdut.vb) i(vsup) i(l.xdut.xlea.l1) i(l.xdut.xleb.l1)

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* Each on-interval runs under the step limit of tstep. The power-up and the
* second power-down run under tstop/50, where the truncation error sets the
* step. A stop is moved by deleting it, and resume reads the limit again.
let tfine1   = ten1 - 2n
let tcoarse2 = toff1 + 2n
let tfine2   = ten2 - 2n
set nostepsizelimit
stop when time gt $&tfine1
tran $&tstep $&tstop 0 uic
delete all
unset nostepsizelimit
stop when time gt $&tcoarse2
resume
delete all
set nostepsizelimit
stop when time gt $&tfine2
resume
delete all
unset nostepsizelimit
resume

* ----------------------------------------------------------------------------
* Power-down state before each wake-up
* ----------------------------------------------------------------------------

let tpre1 = ten1 - 5n
let tpre2 = ten2 - 5n
meas tran vb_pre1_v   find v(xdut.vb) at=$&ten1
meas tran vb_pre2_v   find v(xdut.vb) at=$&ten2
meas tran supply_pre1 avg i(vsup) from=$&tpre1 to=$&ten1
meas tran cell_a_pre1 avg i(l.xdut.xlea.l1) from=$&tpre1 to=$&ten1
meas tran cell_b_pre1 avg i(l.xdut.xleb.l1) from=$&tpre1 to=$&ten1
meas tran cell_a_pre2 avg i(l.xdut.xlea.l1) from=$&tpre2 to=$&ten2
meas tran cell_b_pre2 avg i(l.xdut.xleb.l1) from=$&tpre2 to=$&ten2
let supply_pre1_ua  = -1e6*supply_pre1
let i_cells_pre1_ua = 1e6*(cell_a_pre1 + cell_b_pre1)
let i_cells_pre2_ua = 1e6*(cell_a_pre2 + cell_b_pre2)

* ----------------------------------------------------------------------------
* Cell currents at the end of each on-interval
* ----------------------------------------------------------------------------

let tend1 = toff1 - 1n
let tend2 = tstop - 1n
meas tran cell_a_end1 avg i(l.xdut.xlea.l1) from=$&tend1 to=$&toff1
meas tran cell_b_end1 avg i(l.xdut.xleb.l1) from=$&tend1 to=$&toff1
meas tran cell_a_end2 avg i(l.xdut.xlea.l1) from=$&tend2 to=$&tstop
meas tran cell_b_end2 avg i(l.xdut.xleb.l1) from=$&tend2 to=$&tstop
let cells = i(l.xdut.xlea.l1) + i(l.xdut.xleb.l1)
meas tran cells_peak1 max cells from=$&ten1 to=$&toff1
meas tran cells_peak2 max cells from=$&ten2 to=$&tstop
let cells_overshoot1_pct = 100*(cells_peak1/(cell_a_end1 + cell_b_end1) - 1)
let cells_overshoot2_pct = 100*(cells_peak2/(cell_a_end2 + cell_b_end2) - 1)
let i_cell_a_end1_ma = 1e3*cell_a_end1
let i_cell_b_end1_ma = 1e3*cell_b_end1
let i_cell_a_end2_ma = 1e3*cell_a_end2
let i_cell_b_end2_ma = 1e3*cell_b_end2

* ----------------------------------------------------------------------------
* Step check
* ----------------------------------------------------------------------------

let steps = time[1,length(time)-1] - time[0,length(time)-2]
let on1   = (time[1,length(time)-1] gt ten1) & (time[1,length(time)-1] lt toff1)
let on2   = time[1,length(time)-1] gt ten2
let on_step_max_ps = 1e12*vecmax(steps*(on1 + on2))
let step_count     = length(time)

print vb_pre1_v vb_pre2_v supply_pre1_ua i_cells_pre1_ua i_cells_pre2_ua
print i_cell_a_end1_ma i_cell_b_end1_ma i_cell_a_end2_ma i_cell_b_end2_ma
print cells_overshoot1_pct cells_overshoot2_pct
print on_step_max_ps step_count

* ----------------------------------------------------------------------------
* Waveforms for the envelope reading
* ----------------------------------------------------------------------------

set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wake.txt v(src) v(rfout) v(en) v(sup)
.endc
.end
