Input pair with one side longer, offset over the common-mode range
.include setup.inc

* Each side carries half the tail current into its own source node, so the difference of the
* source voltages is the input offset. The body and the drain either sit where they sit in the
* cell or follow the source, which holds VSB or VDS at its value at vcm 0.9 V.

* common-mode input and half tail currents
vcm gate 0 dc 0.9
isa sa 0 dc {half_tail}
isb sb 0 dc {half_tail}

* bodies and drains
bbodya ba 0 v = {body_follows} * (v(sa) - {vsb_low})
bbodyb bb 0 v = {body_follows} * (v(sb) - {vsb_low})
bdraina da 0 v = (1 - {drain_follows}) * {drain} + {drain_follows} * (v(sa) + {drain} - {vsb_low})
bdrainb db 0 v = (1 - {drain_follows}) * {drain} + {drain_follows} * (v(sb) + {drain} - {vsb_low})

* pair sides as the units of M1 and M2, side b longer by dl_nm
xa1 da gate sa ba sg13_hv_nmos w=20u l=0.6u ng=4
xa2 da gate sa ba sg13_hv_nmos w=20u l=0.6u ng=4
xa3 da gate sa ba sg13_hv_nmos w=20u l=0.6u ng=4
xa4 da gate sa ba sg13_hv_nmos w=20u l=0.6u ng=4
xb1 db gate sb bb sg13_hv_nmos w=20u l={0.6u + dl_nm * 1n} ng=4
xb2 db gate sb bb sg13_hv_nmos w=20u l={0.6u + dl_nm * 1n} ng=4
xb3 db gate sb bb sg13_hv_nmos w=20u l={0.6u + dl_nm * 1n} ng=4
xb4 db gate sb bb sg13_hv_nmos w=20u l={0.6u + dl_nm * 1n} ng=4

.control
dc vcm 0.9 1.5 0.05

* report the offset change and the source step over the range
let offset = v(sb) - v(sa)
let last = length(offset) - 1
let offset_low_uv = offset[0] * 1e6
let change_uv = (offset[last] - offset[0]) * 1e6
let source_change = v(sa)[last] - v(sa)[0]
echo "offset_low_uv = $&offset_low_uv"
echo "change_uv = $&change_uv"
echo "source_change = $&source_change"
.endc
.end
