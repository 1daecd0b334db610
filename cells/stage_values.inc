* C_H sides of the 5, 8.5 and 30 MHz stages, tuned at tt on the stage bench
* pawphase_core and the stage bench both read these, so a retune moves both.
.param ch5=97.4u ch8=74.6u ch30=39.5u
