Comparator operating point and tail window
.include corner.inc
.include comparator.spice

vsupply vdd 0 {vdd}
iref vdd ibias dc {ibias}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
xdut vdd 0 inp inn ibias out comparator

.control
op

* supply and bias nodes
let supply_ua = -i(vsupply)*1e6
let tail_v = v(xdut.tail)
let tm_v = v(xdut.tm)
let vcasc_v = v(xdut.vcasc)
print supply_ua tail_v tm_v vcasc_v

* Take the saturation voltage from the PSP output vdss of one unit, because every unit of a group sits at the same bias.
let mt_vdsat_mv = @n.xdut.xmt_1.nsg13_hv_nmos[vdss]*1e3
let mtc_vdsat_mv = @n.xdut.xmtc_1.nsg13_hv_nmos[vdss]*1e3
let mt_margin_mv = v(xdut.tm)*1e3 - mt_vdsat_mv
let mtc_margin_mv = (v(xdut.tail) - v(xdut.tm))*1e3 - mtc_vdsat_mv
let window_mv = mt_margin_mv + mtc_margin_mv
print mt_vdsat_mv mtc_vdsat_mv mt_margin_mv mtc_margin_mv window_mv

* inversion levels
let pair_gm_id = @n.xdut.xm1_1.nsg13_hv_nmos[gm]/@n.xdut.xm1_1.nsg13_hv_nmos[ids]
let load_gm_id = @n.xdut.xm3_1.nsg13_hv_pmos[gm]/@n.xdut.xm3_1.nsg13_hv_pmos[ids]
let tail_gm_id = @n.xdut.xmt_1.nsg13_hv_nmos[gm]/@n.xdut.xmt_1.nsg13_hv_nmos[ids]
let tail_na = @n.xdut.xmtc_1.nsg13_hv_nmos[ids]*8e9
print pair_gm_id load_gm_id tail_gm_id tail_na
.endc
.end
