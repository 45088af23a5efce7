* ------------------------------------------------------------------------------
* orma_core.spice : drawn core of pre-driver, switches and follower
* ------------------------------------------------------------------------------

.include orma_predriver.spice
.include orma_switch.spice
.include orma_follower.spice

.subckt orma_core vdd vddd rfin tap g fg rail sw vss
xpre  vddd rfin gh gl vss      orma_predriver
xsw   rail gh gl sw vss        orma_switch
xfol  vdd fg g tap rail vss    orma_follower
.ends orma_core
