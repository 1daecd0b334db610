.. Written by scripts/datasheet_plots.py from the irr and irr_narrow runs of signoff/pawphase.toml.

======  ==========  =========  ============  ========  ===========  ========  ===========
mode    band (MHz)  corner     highest (dB)  at (MHz)  lowest (dB)  at (MHz)  ripple (dB)
======  ==========  =========  ============  ========  ===========  ========  ===========
wide    6 to 26     tt         7.04          9.80      4.97         26.00     2.07
wide    6 to 26     slow_cold  7.70          7.90      4.72         26.00     2.97
wide    6 to 26     fast_hot   5.32          12.40     4.09         26.00     1.24
narrow  3 to 13     tt         6.62          5.30      4.85         13.00     1.77
narrow  3 to 13     slow_cold  7.45          4.25      4.80         13.00     2.65
narrow  3 to 13     fast_hot   4.84          6.75      3.28         3.00      1.56
======  ==========  =========  ============  ========  ===========  ========  ===========
