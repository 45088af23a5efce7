* ------------------------------------------------------------------------------
* orma.spice : ORMA class-D driver, top level with and without EN
* ------------------------------------------------------------------------------

.include orma_enable.spice
.include orma_filter.spice
.include orma_core.spice
.include orma_bias.spice
.include orma_match.spice

.subckt orma_en vdd vss rfin vref range ant en
xen     vdd en enb vdf rail sw vss                  orma_enable
xfilt   vdd vddd en enb vss                         orma_filter
xcore   vdf vddd rfin tap g fg rail sw vss          orma_core
xbias   vdd vref range en enb tap g fg vss          orma_bias
xmatch  sw ant vss                                  orma_match

* estimated wire loads, dropped once the core is drawn
.include orma_wires.spice
.ends orma_en

* six-pin cell of the first release, always enabled
.subckt orma vdd vss rfin vref range ant
xpa     vdd vss rfin vref range ant vdd             orma_en
.ends orma
