BRAND bias output current into a replica cell unit
* ----------------------------------------------------------------------------
* bias_current.sp    Code-2 current of brand_bias into one unit
* ----------------------------------------------------------------------------

* Supply and reference current
vdd     vdd     0       {vdd}
bref    vdd     iref    i = 0.5m * (temper + 273.15) / 300.15 * tanh(max(v(vdd) - v(iref), 0) / 0.05)
rref    vdd     iref    50k

* Code 2 through the pad wiring
rtrim1  vdd     trim1   1k
rtrim0  0       trim0   1k
ren     vdd     en      1k

xdut    iref trim1 trim0 en vb vdd 0  brand_bias

* Replica of one cell unit, collector sensed at VDD
vsense  vdd     collector  0
xq      collector base emitter 0  npn13G2 Nx=1
xballast emitter 0 0            rppd w=40u l=0.5u m=1 b=0

* Unit feed of 14.1 kohm, ten segments of cell A's feed
xfeed1  vb      feed1   0       rhigh w=1u l=0.845u m=1 b=0
xfeed2  feed1   feed2   0       rhigh w=1u l=0.845u m=1 b=0
xfeed3  feed2   feed3   0       rhigh w=1u l=0.845u m=1 b=0
xfeed4  feed3   feed4   0       rhigh w=1u l=0.845u m=1 b=0
xfeed5  feed4   feed5   0       rhigh w=1u l=0.845u m=1 b=0
xfeed6  feed5   feed6   0       rhigh w=1u l=0.845u m=1 b=0
xfeed7  feed6   feed7   0       rhigh w=1u l=0.845u m=1 b=0
xfeed8  feed7   feed8   0       rhigh w=1u l=0.845u m=1 b=0
xfeed9  feed8   feed9   0       rhigh w=1u l=0.845u m=1 b=0
xfeed10 feed9   base    0       rhigh w=1u l=0.845u m=1 b=0

.control
set num_threads=1
option gmin=1e-15
op
let unit = i(vsense) * 1000
let base_current = (v(vb) - v(base)) / 14.1k * 1e6
echo "unit_current_code2_ma = $&unit"
echo "unit_base_current_ua = $&base_current"
echo "vb_v = $&v(vb)"
.endc

.end
