.. Written by scripts/datasheet_plots.py from the idd runs of signoff/pawphase.toml.

======  ===========  ===================
mode    run          supply current (mA)
======  ===========  ===================
wide    tt           1.979
narrow  tt_narrow_1  0.746
======  ===========  ===================
