BRAND base line termination impedance
* ----------------------------------------------------------------------------
* term_in_z.sp    Input impedance of brand_term_in
* ----------------------------------------------------------------------------

* Port into IN
vport   drive   0       dc 0 ac 1
rport   drive   in      50
xdut    in      0       brand_term_in

.control
set num_threads=1
ac lin 1 22e9 22e9
let zin = v(in) / (-i(vport))
let zr = real(zin)
let zi = imag(zin)
echo "term_in_real_22g_ohm = $&zr"
echo "term_in_imag_22g_ohm = $&zi"
ac lin 1 29e9 29e9
let zin = v(in) / (-i(vport))
let zr = real(zin)
let zi = imag(zin)
echo "term_in_real_29g_ohm = $&zr"
echo "term_in_imag_29g_ohm = $&zi"
.endc
.end
