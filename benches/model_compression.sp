BRAND model amplifier compression at 26 GHz
* ----------------------------------------------------------------------------
* model_compression.sp    One tone at 26 GHz, level from tone.spice
* ----------------------------------------------------------------------------
.include header.spice
.include spice/brand_values.spice
.include spice/brand_coil.spice
.include spice/brand_bpda.spice
.include cells.spice

* tone.spice sets tone_dbm, written by the model bench before each run
.include tone.spice
.param tone      = 26g
.param rise      = 2n
.param tone_volts = {sqrt(8 * 50 * 1m * pwr(10, tone_dbm / 10))}

* ----------------------------------------------------------------------------
* Supply, reference and trim
* ----------------------------------------------------------------------------
VSUP   sup   0     {vdd}
LSUP   sup   vdd   0.3n
RSUP   vdd   vddi  0.05
BREF   sup   iref  i = 0.5m*(temper+273.15)/300.15*tanh(max(v(sup)-v(iref), 0)/0.05)
RREF   sup   iref  50k
RT1    sup   trim1 1k
RT0    0     trim0 1k
REN    sup   en    1k

* ----------------------------------------------------------------------------
* Tone, 50 ohm into 50 ohm
* ----------------------------------------------------------------------------
BSRC   src   0     v = tone_volts * (time < rise ? 0.5 * (1 - cos(pi * time / rise)) : 1)
+                    * sin(2 * pi * tone * time)
RSRC   src   rfin  50
RLOAD  rfout 0     50
XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand_bpda

* The tone rises over 2 ns and settles for 18 ns before the two windows of
* 4 ns that are read. The rectified base current charges the base line
* through rpi with a time constant of about 5 ns, and its share grows with
* the level (0.1 dB of gain at -14 dBm, model_compression at tt by hand).

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2p 28n 19.6n 0.2p
linearize v(rfout)
wrdata compression v(rfout)
.endc
.end
