ORMA core electromigration currents
* ------------------------------------------------------------------------------
* em.sp : mean current of every core transistor, high range, loaded start
* ------------------------------------------------------------------------------

.param fc=2.402e9 vdd=1.2 vref=0.6
.param vddd_drop=0.03 rail_start=0.32 rforce=1e12
.csparam carrier={fc}
.include ../../circuits/orma.spice

* supply, reference, high range and a 0.4 V carrier
vdd     vdd     0       {vdd}
vref    vref0   0       {vref}
rref    vref0   vref    1k
vrange  range0  0       {vdd}
rrange  range0  range   1k
vrf     rf0     0       sin(0 0.4 {fc})
rrf     rf0     rfin    50
rant    ant     0       50

xorma   vdd 0 rfin vref range ant  orma

* start forces, as in the power bench
vfvddd  fvddd   0       {vdd-vddd_drop}
rfvddd  fvddd   xorma.xpa.vddd  {rforce}
vfrail  frail   0       {rail_start}
rfrail  frail   xorma.xpa.rail  {rforce}

.ic v(xorma.xpa.vddd)={vdd-vddd_drop} v(xorma.xpa.rail)={rail_start}

.control
set num_threads=1

* ==============================================================================
* Loaded start
* ==============================================================================
* Two 10 ns runs hold VDDD and RAIL through 0.1 ohm at two levels; one secant
* step on the force currents gives the loaded start.
alterparam rforce = 0.1
reset
save v(vdd) v(xorma.xpa.vddd) v(xorma.xpa.rail) i(vfvddd) i(vfrail)
tran 1p 10n 0 4p
let from = 10n - 10/carrier
meas tran vddd1 avg v(xorma.xpa.vddd) from=$&from to=10n
meas tran rail1 avg v(xorma.xpa.rail) from=$&from to=10n
meas tran iddd1 avg i(vfvddd) from=$&from to=10n
meas tran irail1 avg i(vfrail) from=$&from to=10n
meas tran supply avg v(vdd) from=$&from to=10n
set vddd1 = "$&vddd1"
set rail1 = "$&rail1"
set iddd1 = "$&iddd1"
set irail1 = "$&irail1"
set supply = "$&supply"

alterparam vddd_drop = 0.045
alterparam rail_start = 0.31
reset
save v(xorma.xpa.vddd) v(xorma.xpa.rail) i(vfvddd) i(vfrail)
tran 1p 10n 0 4p
let from = 10n - 10/carrier
meas tran vddd2 avg v(xorma.xpa.vddd) from=$&from to=10n
meas tran rail2 avg v(xorma.xpa.rail) from=$&from to=10n
meas tran iddd2 avg i(vfvddd) from=$&from to=10n
meas tran irail2 avg i(vfrail) from=$&from to=10n
let vddd0 = $vddd1 - $iddd1*(vddd2 - $vddd1)/(iddd2 - $iddd1)
let rail0 = $rail1 - $irail1*(rail2 - $rail1)/(irail2 - $irail1)
let drop0 = $supply - vddd0
alterparam vddd_drop = $&drop0
alterparam rail_start = $&rail0
alterparam rforce = 1e12

* ==============================================================================
* Measuring run
* ==============================================================================
* The DC mean of each drain current over 60 whole carrier periods after 10 ns.
* Capacitive terminal currents average out over whole periods, so the drain
* and source of a device carry the same mean.
reset
save v(xorma.xpa.vddd) v(xorma.xpa.rail)
save @n.xorma.xpa.xcore.xpre.xmnr.nsg13_lv_nmos[ids] @n.xorma.xpa.xcore.xpre.xmpr.nsg13_lv_pmos[ids]
save @n.xorma.xpa.xcore.xpre.xmn.nsg13_lv_nmos[ids]  @n.xorma.xpa.xcore.xpre.xmp.nsg13_lv_pmos[ids]
save @n.xorma.xpa.xcore.xpre.xnl1.nsg13_lv_nmos[ids] @n.xorma.xpa.xcore.xpre.xpl1.nsg13_lv_pmos[ids]
save @n.xorma.xpa.xcore.xpre.xnh.nsg13_lv_nmos[ids]  @n.xorma.xpa.xcore.xpre.xph.nsg13_lv_pmos[ids]
save @n.xorma.xpa.xcore.xpre.xnl2.nsg13_lv_nmos[ids] @n.xorma.xpa.xcore.xpre.xpl2.nsg13_lv_pmos[ids]
save @n.xorma.xpa.xcore.xsw.xmh.nsg13_lv_nmos[ids]   @n.xorma.xpa.xcore.xsw.xml.nsg13_lv_nmos[ids]
save @n.xorma.xpa.xcore.xfol.xmf.nsg13_lv_nmos[ids]  @n.xorma.xpa.xcore.xfol.xmr.nsg13_lv_nmos[ids]
tran 1p 36n 10n 4p
let t_a = 10n
let t_b = t_a + 60/carrier
meas tran vddd_avg avg v(xorma.xpa.vddd) from=$&t_a to=$&t_b
meas tran rail_avg avg v(xorma.xpa.rail) from=$&t_a to=$&t_b
meas tran xmnr avg @n.xorma.xpa.xcore.xpre.xmnr.nsg13_lv_nmos[ids] from=$&t_a to=$&t_b
meas tran xmpr avg @n.xorma.xpa.xcore.xpre.xmpr.nsg13_lv_pmos[ids] from=$&t_a to=$&t_b
meas tran xmn  avg @n.xorma.xpa.xcore.xpre.xmn.nsg13_lv_nmos[ids]  from=$&t_a to=$&t_b
meas tran xmp  avg @n.xorma.xpa.xcore.xpre.xmp.nsg13_lv_pmos[ids]  from=$&t_a to=$&t_b
meas tran xnl1 avg @n.xorma.xpa.xcore.xpre.xnl1.nsg13_lv_nmos[ids] from=$&t_a to=$&t_b
meas tran xpl1 avg @n.xorma.xpa.xcore.xpre.xpl1.nsg13_lv_pmos[ids] from=$&t_a to=$&t_b
meas tran xnh  avg @n.xorma.xpa.xcore.xpre.xnh.nsg13_lv_nmos[ids]  from=$&t_a to=$&t_b
meas tran xph  avg @n.xorma.xpa.xcore.xpre.xph.nsg13_lv_pmos[ids]  from=$&t_a to=$&t_b
meas tran xnl2 avg @n.xorma.xpa.xcore.xpre.xnl2.nsg13_lv_nmos[ids] from=$&t_a to=$&t_b
meas tran xpl2 avg @n.xorma.xpa.xcore.xpre.xpl2.nsg13_lv_pmos[ids] from=$&t_a to=$&t_b
meas tran xmh  avg @n.xorma.xpa.xcore.xsw.xmh.nsg13_lv_nmos[ids]   from=$&t_a to=$&t_b
meas tran xml  avg @n.xorma.xpa.xcore.xsw.xml.nsg13_lv_nmos[ids]   from=$&t_a to=$&t_b
meas tran xmf  avg @n.xorma.xpa.xcore.xfol.xmf.nsg13_lv_nmos[ids]  from=$&t_a to=$&t_b
meas tran xmr  avg @n.xorma.xpa.xcore.xfol.xmr.nsg13_lv_nmos[ids]  from=$&t_a to=$&t_b

* ==============================================================================
* Figures
* ==============================================================================
let em_vddd_v      = vddd_avg
let em_rail_v      = rail_avg
let em_xpre_xmnr_ma = abs(xmnr)*1e3
let em_xpre_xmpr_ma = abs(xmpr)*1e3
let em_xpre_xmn_ma  = abs(xmn)*1e3
let em_xpre_xmp_ma  = abs(xmp)*1e3
let em_xpre_xnl1_ma = abs(xnl1)*1e3
let em_xpre_xpl1_ma = abs(xpl1)*1e3
let em_xpre_xnh_ma  = abs(xnh)*1e3
let em_xpre_xph_ma  = abs(xph)*1e3
let em_xpre_xnl2_ma = abs(xnl2)*1e3
let em_xpre_xpl2_ma = abs(xpl2)*1e3
let em_xsw_xmh_ma   = abs(xmh)*1e3
let em_xsw_xml_ma   = abs(xml)*1e3
let em_xfol_xmf_ma  = abs(xmf)*1e3
let em_xfol_xmr_ma  = abs(xmr)*1e3
echo "em_vddd_v = $&em_vddd_v"
echo "em_rail_v = $&em_rail_v"
echo "em_xpre_xmnr_ma = $&em_xpre_xmnr_ma"
echo "em_xpre_xmpr_ma = $&em_xpre_xmpr_ma"
echo "em_xpre_xmn_ma = $&em_xpre_xmn_ma"
echo "em_xpre_xmp_ma = $&em_xpre_xmp_ma"
echo "em_xpre_xnl1_ma = $&em_xpre_xnl1_ma"
echo "em_xpre_xpl1_ma = $&em_xpre_xpl1_ma"
echo "em_xpre_xnh_ma = $&em_xpre_xnh_ma"
echo "em_xpre_xph_ma = $&em_xpre_xph_ma"
echo "em_xpre_xnl2_ma = $&em_xpre_xnl2_ma"
echo "em_xpre_xpl2_ma = $&em_xpre_xpl2_ma"
echo "em_xsw_xmh_ma = $&em_xsw_xmh_ma"
echo "em_xsw_xml_ma = $&em_xsw_xml_ma"
echo "em_xfol_xmf_ma = $&em_xfol_xmf_ma"
echo "em_xfol_xmr_ma = $&em_xfol_xmr_ma"
.endc

.end
