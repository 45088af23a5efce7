ORMA channel overlap of MH and ML on the drawn core
* ------------------------------------------------------------------------------
* overlap.sp : overlap charge a period, high range, loaded start
* ------------------------------------------------------------------------------
* layout/overlap.py fills the marked lines: the corner's header from a signoff
* run, which includes the extracted core, and MH's and ML's drain currents,
* named as Magic wrote the devices.

@HEADER@
.param fc=2.441e9
.param vddd_drop=0.03 rail_start=0.32 rforce=1e12
.csparam carrier={fc}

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

* loaded start, as in the power bench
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

* measuring run, 20 periods after 10 ns
* As in the pre-driver bench, a channel conducts above 20 uA, and the charge
* that both pass together is the smaller of the two currents while both do.
reset
save @MH@ @ML@
tran 1p 20n 0 4p
let t_a    = 10n
let t_b    = t_a + 20/carrier
let i_on   = 20u
let i_mh   = @MH_SIGN@*@MH@
let i_ml   = @ML_SIGN@*@ML@
let both   = (i_mh gt i_on)*(i_ml gt i_on)
let i_both = both*(i_mh + i_ml - abs(i_mh - i_ml))/2
meas tran t_both integ both   from=$&t_a to=$&t_b
meas tran q_both integ i_both from=$&t_a to=$&t_b
let overlap_ps = t_both/20*1e12
let overlap_fc = q_both/20*1e15
echo "overlap_ps = $&overlap_ps"
echo "overlap_fc = $&overlap_fc"
.endc

.end
