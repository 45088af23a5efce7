* ORMA output power, harmonics and supply power
* ------------------------------------------------------------------------------
* power.sp : both ranges at 0.4 V and 0.2 V carrier, loaded state from .ic
* ------------------------------------------------------------------------------

.param fc=2.441e9 vdd=1.2 vref=0.6
.param rng=1 arf=0.4
.param rail_high=0.32 rail_low=0.10 vddd_drop=0.03
.csparam carrier={fc}
.csparam high={rng}
.csparam level={arf}
.include ../circuits/orma.spice

* supply, reference and range
vdd     vdd     0       {vdd}
vref    vref0   0       {vref}
rref    vref0   vref    1k
vrange  range   0       {rng*vdd}

* carrier and antenna
vrf     rf0     0       sin(0 {arf} {fc})
rrf     rf0     rfin    50
rant    ant     0       50

xorma   vdd 0 rfin vref range ant  orma

* loaded state
.ic v(xorma.vddd)={vdd-vddd_drop} v(xorma.rail)={rng*rail_high+(1-rng)*rail_low}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* MF's drain current is saved to split the supply current into the rail's
* share and the rest (pre-driver, input stage and bias).

* high range, 0.4 V
save v(ant) i(vdd) v(vdd) v(xorma.vddd) v(xorma.rail) v(xorma.fg) @n.xorma.xcore.xfol.xmf.nsg13_lv_nmos[ids]
tran 1p 200n 90n 4p
wrdata power1.txt v(ant) i(vdd) v(vdd) v(xorma.vddd) v(xorma.rail) v(xorma.fg) @n.xorma.xcore.xfol.xmf.nsg13_lv_nmos[ids]
echo "power1.txt $&carrier $&high $&level" > runs.txt

* low range, 0.4 V
alterparam rng=0
reset
save v(ant) i(vdd) v(vdd) v(xorma.vddd) v(xorma.rail) v(xorma.fg) @n.xorma.xcore.xfol.xmf.nsg13_lv_nmos[ids]
tran 1p 200n 90n 4p
wrdata power2.txt v(ant) i(vdd) v(vdd) v(xorma.vddd) v(xorma.rail) v(xorma.fg) @n.xorma.xcore.xfol.xmf.nsg13_lv_nmos[ids]
echo "power2.txt $&carrier $&high $&level" >> runs.txt

* low range, 0.2 V
alterparam arf=0.2
reset
save v(ant) i(vdd) v(vdd) v(xorma.vddd) v(xorma.rail) v(xorma.fg) @n.xorma.xcore.xfol.xmf.nsg13_lv_nmos[ids]
tran 1p 200n 90n 4p
wrdata power3.txt v(ant) i(vdd) v(vdd) v(xorma.vddd) v(xorma.rail) v(xorma.fg) @n.xorma.xcore.xfol.xmf.nsg13_lv_nmos[ids]
echo "power3.txt $&carrier $&high $&level" >> runs.txt

* high range, 0.2 V
alterparam rng=1
reset
save v(ant) i(vdd) v(vdd) v(xorma.vddd) v(xorma.rail) v(xorma.fg) @n.xorma.xcore.xfol.xmf.nsg13_lv_nmos[ids]
tran 1p 200n 90n 4p
wrdata power4.txt v(ant) i(vdd) v(vdd) v(xorma.vddd) v(xorma.rail) v(xorma.fg) @n.xorma.xcore.xfol.xmf.nsg13_lv_nmos[ids]
echo "power4.txt $&carrier $&high $&level" >> runs.txt
.endc
.end
