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
BREF   sup   iref  i = 0.5m*(temper+273.15)/300.15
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach ghz 22 23 24 25 26 27 28 29
  foreach level 30 40
    alterparam centre = {$ghz}g
    alterparam tone_dbm = -$level
    reset
    tran 0.2p 8n 2n 0.2p
    linearize v(rfout)
    wrdata band_{$ghz}_{$level} v(rfout)
  end
end
.endc
.end
