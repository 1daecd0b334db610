.. Written by scripts/datasheet_plots.py from the irr runs of signoff/pawphase.toml.

=========  ============  ========  ===========  ========  ===========
corner     highest (dB)  at (MHz)  lowest (dB)  at (MHz)  ripple (dB)
=========  ============  ========  ===========  ========  ===========
tt         7.00          9.8       4.92         26.0      2.07       
slow_cold  7.63          7.9       4.66         26.0      2.97       
fast_hot   5.30          12.4      4.06         26.0      1.24       
=========  ============  ========  ===========  ========  ===========
