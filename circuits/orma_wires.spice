* ------------------------------------------------------------------------------
* orma_wires.spice : estimated wire loads of the undrawn core
* ------------------------------------------------------------------------------
* Included inside orma. Nets of the core are reached by their hierarchical
* names. Each value is the area and fringe capacitance of the route that the
* floor plan gives the net, at about 0.1 fF per um of Metal2 to Metal4.

* gates of the switches
xwgh    xcore.gh  vss  cparasitic c=15f     ; 60 um from the GH driver to MH
xwgl    xcore.gl  vss  cparasitic c=10f     ; 40 um from the GL driver to ML
* switch node and rail
xwsw    sw        vss  cparasitic c=30f     ; 120 um from the switches to the L1 pad
xwrail  rail      vss  cparasitic c=15f     ; MH drains to MF source, over CR
* follower gate
xwfg    fg        vss  cparasitic c=8f      ; 40 um from CF to MF
