# ------------------------------------------------------------------------------
# testbench.toml : known states for the testbench tests
# ------------------------------------------------------------------------------
# Each state gives the figures that testbench.log prints for it, and the
# window of its record. The tests build the records from these figures, with
# ripple and harmonics that cancel over whole periods.

[standby]
carrier  = 2.441e+09
start    = 8.06719e-08
stop     = 1.2e-07
idd_na   = 35.6257
iref_na  = 6.46548
pout_dbm = -68.8026
vddd_mv  = -0.0185683
rail_mv  = 0.000439853

[idle_high]
carrier = 2.441e+09
start   = 1e-08
stop    = 2e-08
idd_ma  = 1.4622
iref_ua = 17.1187
vddd_v  = 1.17017
rail_v  = 0.553659
fg_v    = 0.816349

[idle_low]
carrier = 2.441e+09
start   = 1e-08
stop    = 2e-08
idd_ma  = 1.38317
iref_ua = 16.3084
vddd_v  = 1.17017
rail_v  = 0.252543
fg_v    = 0.449887

[tx_high_2402]
carrier     = 2.402e+09
start       = 2.00167e-08
stop        = 4e-08
idd_ma      = 2.39863
iref_ua     = 17.1268
pout_dbm    = -9.64368
zin_re_ohm  = 126.676
zin_im_ohm  = -446.174
vddd_v      = 1.16303
rail_v      = 0.35909
storage_pct = -0.0345939

[tx_high_2441]
carrier     = 2.441e+09
start       = 2.03359e-08
stop        = 4e-08
idd_ma      = 2.42099
iref_ua     = 17.1267
pout_dbm    = -9.64895
zin_re_ohm  = 125.463
zin_im_ohm  = -439.645
vddd_v      = 1.16252
rail_v      = 0.35917
storage_pct = -0.034831

[tx_high_2480]
carrier     = 2.48e+09
start       = 2.06452e-08
stop        = 4e-08
idd_ma      = 2.4434
iref_ua     = 17.1267
pout_dbm    = -9.65826
zin_re_ohm  = 124.361
zin_im_ohm  = -433.377
vddd_v      = 1.16202
rail_v      = 0.35919
storage_pct = -0.0525944

[tx_low_2402]
carrier     = 2.402e+09
start       = 2.00167e-08
stop        = 4e-08
idd_ma      = 2.01138
iref_ua     = 16.3104
pout_dbm    = -18.9964
zin_re_ohm  = 126.323
zin_im_ohm  = -446.16
vddd_v      = 1.16114
rail_v      = 0.115162
storage_pct = -0.0206272

[tx_low_2441]
carrier     = 2.441e+09
start       = 2.03359e-08
stop        = 4e-08
idd_ma      = 2.03624
iref_ua     = 16.3104
pout_dbm    = -19.016
zin_re_ohm  = 125.13
zin_im_ohm  = -439.625
vddd_v      = 1.16061
rail_v      = 0.114875
storage_pct = -0.0310593

[tx_low_2480]
carrier     = 2.48e+09
start       = 2.06452e-08
stop        = 4e-08
idd_ma      = 2.06053
iref_ua     = 16.3103
pout_dbm    = -19.0407
zin_re_ohm  = 123.888
zin_im_ohm  = -433.394
vddd_v      = 1.1601
rail_v      = 0.114575
storage_pct = -0.0831561
