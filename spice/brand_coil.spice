* ----------------------------------------------------------------------------
* brand_coil.spice    Lumped coil model, Q of 15 at 25.3 GHz
* ----------------------------------------------------------------------------
* The PDK has no inductor model, so every coil is an inductance with the
* series resistance that gives its quality factor at the centre frequency.

.subckt brand_coil P N l=100p q=15 fq=25.3g
L1 P 1 {l}
R1 1 N {6.283185307*fq*l/q}
.ends brand_coil
