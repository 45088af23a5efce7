# ------------------------------------------------------------------------------
# signals.toml : known signals for the measurement tests
# ------------------------------------------------------------------------------
# Each entry describes a synthetic record and the figures it must give.

[[tone]]
name      = "high range carrier with harmonics"
carrier   = 2.441e9
amplitude = 0.1          # V peak into 50 ohm, so -10.00 dBm
h2_dbc    = -30.0
h3_dbc    = -40.0
dbm       = -10.0

[[tone]]
name      = "low range carrier at the upper band edge"
carrier   = 2.480e9
amplitude = 0.0316228    # -20.00 dBm
h2_dbc    = -45.0
h3_dbc    = -27.0
dbm       = -20.0

[[sidebands]]
name    = "lower sideband is the worse"
carrier = 2.441e9
lsb_dbc = -40.0
usb_dbc = -46.0

[[sidebands]]
name    = "upper sideband is the worse"
carrier = 2.402e9
lsb_dbc = -46.0
usb_dbc = -40.0

[[modulation]]
name     = "AM and PM in quadrature"
carrier  = 2.441e9
am_index = 0.02          # rail ripple over rail
pm_peak  = 0.01          # rad
phase    = 90            # degrees between the two modulations
lsb_dbc  = -46.02        # 20 log10((0.02 - 0.01) / 2)
usb_dbc  = -36.48        # 20 log10((0.02 + 0.01) / 2)

[[modulation]]
name     = "AM and PM in phase"
carrier  = 2.441e9
am_index = 0.02
pm_peak  = 0.01
phase    = 0
lsb_dbc  = -39.03        # 20 log10(abs(0.02 + 0.01j) / 2)
usb_dbc  = -39.03

[[step]]
name         = "rail step under a load step, with switching ripple"
carrier      = 2.44e9
initial      = 0.3200
final        = 0.3162    # a 3.8 mV step
overshoot    = 15.0      # percent, second order
natural_hz   = 40e6
ripple       = 0.0021    # V peak at the carrier

[[settle]]
name    = "output power rises after RANGE rises"
carrier = 2.441e9
before  = -20.0          # dBm
after   = -10.0
tau     = 30e-9

[[settle]]
name    = "output power falls after RANGE falls"
carrier = 2.441e9
before  = -10.0
after   = -20.0
tau     = 45e-9
