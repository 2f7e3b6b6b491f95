* atrgc13 operating point: level table and saturation margins at code 8

.include ../cells/atrgc13.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u

* DARK, THEN THE TRIM'S HIGH TEST CURRENT
.include frontend.inc
Itest 0 pd dc 0

* CODE 8
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}

.control
op
let level_g2 = v(xdut.xinput.g2)
let level_in = v(in)
let level_a = v(xdut.a)
let level_d = v(xdut.d)
let level_x = v(xdut.x)
let level_y = v(xdut.y)
let level_out = v(out)
let level_vbst = v(xdut.vbst)
let i1_ma = @n.xdut.xinput.xm1.nsg13_lv_nmos[ids]*1e3
let m2_margin_mv = (@n.xdut.xinput.xm2.nsg13_lv_nmos[vds] - @n.xdut.xinput.xm2.nsg13_lv_nmos[vdss])*1e3
let m4_margin_mv = (abs(@n.xdut.xinter.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xinter.xm4.nsg13_lv_pmos[vdss]))*1e3
let sink_margin_mv = (@n.xdut.xinput.xms1.nsg13_lv_nmos[vds] - @n.xdut.xinput.xms1.nsg13_lv_nmos[vdss])*1e3
let source_margin_mv = (abs(@n.xdut.xinput.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xinput.xmp1.nsg13_lv_pmos[vdss]))*1e3
let load_sink_margin_mv = (@n.xdut.xinter.xmsink.nsg13_lv_nmos[vds] - @n.xdut.xinter.xmsink.nsg13_lv_nmos[vdss])*1e3
let load_ma = @n.xdut.xinter.xmsink.nsg13_lv_nmos[ids]*1e3
let supply_ma = -i(Vdd)*1e3
let offset_mv = abs(v(xdut.d) - v(xdut.a))*1e3
echo "level_g2 = $&level_g2"
echo "level_in = $&level_in"
echo "level_a = $&level_a"
echo "level_d = $&level_d"
echo "level_x = $&level_x"
echo "level_y = $&level_y"
echo "level_out = $&level_out"
echo "level_vbst = $&level_vbst"
echo "i1_ma = $&i1_ma"
echo "supply_ma = $&supply_ma"
echo "m2_margin_mv = $&m2_margin_mv"
echo "m4_margin_mv = $&m4_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "source_margin_mv = $&source_margin_mv"
echo "load_sink_margin_mv = $&load_sink_margin_mv"
echo "load_ma = $&load_ma"
echo "offset_mv = $&offset_mv"

alter Itest dc=25u
op
let m2_margin_test = (@n.xdut.xinput.xm2.nsg13_lv_nmos[vds] - @n.xdut.xinput.xm2.nsg13_lv_nmos[vdss])*1e3
let sink_margin_test = (@n.xdut.xinput.xms1.nsg13_lv_nmos[vds] - @n.xdut.xinput.xms1.nsg13_lv_nmos[vdss])*1e3
let m4_margin_test = (abs(@n.xdut.xinter.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xinter.xm4.nsg13_lv_pmos[vdss]))*1e3
let load_sink_margin_test = (@n.xdut.xinter.xmsink.nsg13_lv_nmos[vds] - @n.xdut.xinter.xmsink.nsg13_lv_nmos[vdss])*1e3
let level_out_test = v(out)
echo "m2_margin_test_mv = $&m2_margin_test"
echo "sink_margin_test_mv = $&sink_margin_test"
echo "m4_margin_test_mv = $&m4_margin_test"
echo "load_sink_margin_test_mv = $&load_sink_margin_test"
echo "level_out_test = $&level_out_test"
.endc
.end
