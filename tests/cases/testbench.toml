# ------------------------------------------------------------------------------
# testbench.toml : known states for the testbench tests
# ------------------------------------------------------------------------------
# Each state gives the figures that testbench.log prints for it, and the
# window of its record. The tests build the records from these figures, with
# ripple and harmonics that cancel over whole periods.

[standby]
carrier  = 2.441e9
start    = 8.06719e-08
stop     = 1.2e-07
idd_na   = 35.6257
iref_na  = 6.46548
pout_dbm = -68.8026
vddd_mv  = -0.0185683
rail_mv  = 0.000439853

[idle_high]
carrier = 2.441e9
start   = 1e-08
stop    = 2e-08
idd_ma  = 1.4622
iref_ua = 17.1187
vddd_v  = 1.17017
rail_v  = 0.553659
fg_v    = 0.816349

[idle_low]
carrier = 2.441e9
start   = 1e-08
stop    = 2e-08
idd_ma  = 1.38317
iref_ua = 16.3084
vddd_v  = 1.17017
rail_v  = 0.252543
fg_v    = 0.449887

[tx_high_2402]
carrier     = 2.402e9
start       = 2.00167e-08
stop        = 4e-08
idd_ma      = 2.39555
iref_ua     = 17.1268
pout_dbm    = -9.64346
zin_re_ohm  = 126.683
zin_im_ohm  = -446.162
vddd_v      = 1.1631
rail_v      = 0.359087
storage_pct = -0.164533

[tx_high_2441]
carrier     = 2.441e9
start       = 2.03359e-08
stop        = 4e-08
idd_ma      = 2.41791
iref_ua     = 17.1267
pout_dbm    = -9.64898
zin_re_ohm  = 125.42
zin_im_ohm  = -439.666
vddd_v      = 1.16259
rail_v      = 0.359167
storage_pct = -0.165658

[tx_high_2480]
carrier     = 2.48e9
start       = 2.06452e-08
stop        = 4e-08
idd_ma      = 2.44067
iref_ua     = 17.1268
pout_dbm    = -9.65754
zin_re_ohm  = 124.449
zin_im_ohm  = -433.386
vddd_v      = 1.16208
rail_v      = 0.359179
storage_pct = -0.166735

[tx_low_2402]
carrier     = 2.402e9
start       = 2.00167e-08
stop        = 4e-08
idd_ma      = 2.00765
iref_ua     = 16.3104
pout_dbm    = -18.9966
zin_re_ohm  = 126.327
zin_im_ohm  = -446.148
vddd_v      = 1.16123
rail_v      = 0.115158
storage_pct = -0.206655

[tx_low_2441]
carrier     = 2.441e9
start       = 2.03359e-08
stop        = 4e-08
idd_ma      = 2.03252
iref_ua     = 16.3104
pout_dbm    = -19.0161
zin_re_ohm  = 125.134
zin_im_ohm  = -439.617
vddd_v      = 1.1607
rail_v      = 0.114872
storage_pct = -0.217812

[tx_low_2480]
carrier     = 2.48e9
start       = 2.06452e-08
stop        = 4e-08
idd_ma      = 2.05713
iref_ua     = 16.3103
pout_dbm    = -19.0407
zin_re_ohm  = 123.893
zin_im_ohm  = -433.387
vddd_v      = 1.16017
rail_v      = 0.114573
storage_pct = -0.260292
