BRAND circuit two-tone bench
* ----------------------------------------------------------------------------
* twotone_circuit.sp    Two tones about 26 GHz into the extracted amplifier
* ----------------------------------------------------------------------------
.include spice/brand_values.spice
.include spice/brand_coil.spice
.include spice/brand_bpda.spice

* ----------------------------------------------------------------------------
* Timing and tones
* ----------------------------------------------------------------------------

* The tones start once the bias has settled, as in the function bench. Two
* windows of four beat periods (4 ns, two common periods of the tones and
* their products) follow a settling time of 4 ns. From there on, IIP3 moved
* by less than 0.02 dB from one window to the next in a run of 24 ns of
* tones at tt and slow_hot (this deck, by hand).
.param tramp      = 5n
.param tstart     = 150n
.param rise       = 2n
.param settle     = 4n
.param window     = 4n
.param tstop      = {tstart + rise + settle + 2 * window}
.param tone_dbm   = -30
.param f_low      = 25.5g
.param f_high     = 26.5g
.param tone_volts = {sqrt(8 * 50 * 1m * pwr(10, tone_dbm / 10))}

.csparam tstart = {tstart}
.csparam tstop  = {tstop}
.csparam window = {window}
.csparam tone_dbm = {tone_dbm}

* ----------------------------------------------------------------------------
* Supply, reference and trim
* ----------------------------------------------------------------------------
VSUP   sup   0     pwl(0 0 0.2n 0 {0.2n+tramp} {vdd})
LSUP   sup   vdd   0.3n
RSUP   vdd   vddi  0.05
BREF   sup   iref  i = 0.5m*(temper+273.15)/300.15*min(max(v(sup)/{vdd}, 0), 1)*tanh(max(v(sup)-v(iref), 0)/0.05)
RREF   sup   iref  50k
RT1    sup   trim1 1k
RT0    0     trim0 1k
REN    sup   en    1k

* ----------------------------------------------------------------------------
* Tones, 50 ohm into 50 ohm
* ----------------------------------------------------------------------------
BSRC   src   0     v = {tone_volts}
+                  * (time < {tstart} ? 0 : time > {tstart + rise} ? 1
+                  : 0.5 - 0.5 * cos(3.141592654 * (time - {tstart}) / {rise}))
+                  * (sin(6.283185307 * {f_low} * (time - {tstart}))
+                  + sin(6.283185307 * {f_high} * (time - {tstart})))
RSRC   src   rfin  50
RLOAD  rfout 0     50
XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand_bpda

* The products lie 60 to 70 dB under the tones, near the floor that reltol
* 1e-4 leaves, so this deck tightens it
.options method=trap reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout)

* Power-up under the step limit of tstop/50, then 0.2 ps from just before
* the tones, because resume reads the limit again
let tfine = tstart - 0.5n
let tkeep = tstop - 2 * window - 0.4n
set nostepsizelimit
stop when time gt $&tfine
tran 0.2p $&tstop $&tkeep uic
delete all
unset nostepsizelimit
resume
linearize v(rfout)
wrdata twotone v(rfout)
echo "tone_dbm = $&tone_dbm"
.endc
.end
