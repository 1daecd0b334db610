.. Written by scripts/datasheet_plots.py from the irr and irr_narrow runs of signoff/pawphase.toml.

======  ==========  =========  ============  ========  ===========  ========  ===========
mode    band (MHz)  corner     highest (dB)  at (MHz)  lowest (dB)  at (MHz)  ripple (dB)
======  ==========  =========  ============  ========  ===========  ========  ===========
wide    6 to 26     tt         7.07          9.70      4.89         26.00     2.18
wide    6 to 26     slow_cold  7.95          7.90      4.84         26.00     3.11
wide    6 to 26     fast_hot   5.08          12.30     3.76         26.00     1.31
narrow  3 to 13     tt         6.71          5.25      4.85         13.00     1.86
narrow  3 to 13     slow_cold  7.62          4.20      4.86         13.00     2.76
narrow  3 to 13     fast_hot   4.77          6.65      3.29         3.00      1.48
======  ==========  =========  ============  ========  ===========  ========  ===========
