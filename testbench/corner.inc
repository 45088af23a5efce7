* ------------------------------------------------------------------------------
* corner.inc : typical corner and schematic core for orma_en_tb.sp
* ------------------------------------------------------------------------------

.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib" res_typ
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib" cap_typ
.temp 27
.param vdd=1.20 vref=0.6 celsius=27 extracted=0
