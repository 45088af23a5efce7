* ------------------------------------------------------------------------------
* orma_wires.spice : estimated wire loads outside the drawn core
* ------------------------------------------------------------------------------
* Included inside orma. The nets inside orma_core (GH, GL, RAIL) carry the
* capacitance extracted from its layout; only the routes from the core to the
* blocks around it are estimated here, at about 0.1 fF per um of Metal2 to
* Metal4.

* switch node
xwsw    sw        vss  cparasitic c=30f     ; 120 um from the switches to the L1 pad
* follower gate
xwfg    fg        vss  cparasitic c=8f      ; 40 um from CF to MF
