* ------------------------------------------------------------------------------
* orma.spice : ORMA class-D driver, top level
* ------------------------------------------------------------------------------

.include orma_filter.spice
.include orma_core.spice
.include orma_bias.spice
.include orma_match.spice

.subckt orma vdd vss rfin vref range ant
xfilt   vdd vddd vss                        orma_filter
xcore   vdd vddd rfin tap g fg rail sw vss  orma_core
xbias   vdd vref range tap g fg vss         orma_bias
xmatch  sw ant vss                          orma_match

* estimated wire loads, dropped once the core is drawn
.include orma_wires.spice
.ends orma
