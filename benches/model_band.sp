BRAND model amplifier two-tone test across the band
* ----------------------------------------------------------------------------
* model_band.sp    Two tones 1 GHz apart at each centre, 22 to 29 GHz
* ----------------------------------------------------------------------------
.include header.spice
.include spice/brand_values.spice
.include spice/brand_coil.spice
.include spice/brand_bpda.spice
.include cells.spice

.param tone_dbm  = -30
.param centre    = 26g
.param f_low     = {centre - 0.5g}
.param f_high    = {centre + 0.5g}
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
* Tones, 50 ohm into 50 ohm
* ----------------------------------------------------------------------------
BSRC   src   0     v = tone_volts * (time < rise ? 0.5 * (1 - cos(pi * time / rise)) : 1)
+                    * (sin(2 * pi * f_low * time) + sin(2 * pi * f_high * time))
RSRC   src   rfin  50
RLOAD  rfout 0     50
XDUT   rfin rfout iref trim1 trim0 en vddi 0 brand_bpda

* The tones rise over 2 ns and settle for 4 ns before the two windows of
* 4 ns that are read, as in the circuit's two-tone bench. The rectified base
* current charges the base line through rpi, with a time constant of about
* 5 ns, and moved the products by 0.3 dB over 30 ns (model_band at 22 GHz,
* slow_hot, by hand). The sign-off's reltol of 1e-4 is kept, because its
* steps stay at 0.2 ps. At reltol 1e-6 the step control cut some steps and
* the products moved by 0.25 dB between windows (slow_hot), while 0.1 ps
* steps at reltol 1e-6 met the figure of reltol 1e-4 within 0.005 dB (tt
* and slow_hot, model_twotone by hand).

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach ghz 22 23 24 25 26 27 28 29
  foreach level 30 40
    alterparam centre = {$ghz}g
    alterparam tone_dbm = -$level
    reset
    tran 0.2p 14n 5.6n 0.2p
    linearize v(rfout)
    wrdata band_{$ghz}_{$level} v(rfout)
  end
end
.endc
.end
