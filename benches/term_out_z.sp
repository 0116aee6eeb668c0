BRAND collector line termination impedance
* ----------------------------------------------------------------------------
* term_out_z.sp    Input impedance of brand_term_out
* ----------------------------------------------------------------------------

* Supply as AC ground, port held at the collector line's DC level
vsup    vdd     0       {vdd}
vport   drive   0       dc {vdd} ac 1
rport   drive   in      50
xdut    in      vdd     0       brand_term_out

.control
set num_threads=1
ac lin 1 22e9 22e9
let zin = v(in) / (-i(vport))
let zr = real(zin)
let zi = imag(zin)
echo "term_out_real_22g_ohm = $&zr"
echo "term_out_imag_22g_ohm = $&zi"
ac lin 1 29e9 29e9
let zin = v(in) / (-i(vport))
let zr = real(zin)
let zi = imag(zin)
echo "term_out_real_29g_ohm = $&zr"
echo "term_out_imag_29g_ohm = $&zi"
.endc
.end
