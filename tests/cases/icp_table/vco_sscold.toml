# ------------------------------------------------------------------------------
# vco_sscold.toml    vco figures for the bandwidth estimate
# ------------------------------------------------------------------------------
# Schematic, a copy of the deck that signoff sim signoff/coufrac.toml vco
# --corner ss wrote on 2026-12-22, with .temp -40 in place of 125 (ss
# models, high resistor and capacitor sections, 1.71 V), run by ngspice
# with signoff's start-up file, the ring's route to the output buffer in
# the vco cell and the bias cell feeding i_vco. Each band's frequencies at
# the five control points were read from the tap periods of that run;
# Kvco is the slope between the second and fourth points, mid is the
# third point (vdd/2), low and high are the least and greatest of the
# five.

kvco_mhz_per_v = [149.3, 157.2, 158.6, 157.4, 184.7, 191.1, 190.5, 189.6, 224.0, 228.7, 229.4, 230.5, 267.1, 270.6, 267.8, 271.1]
mid_mhz        = [332.7, 353.2, 384.7, 409.1, 419.1, 442.7, 481.5, 511.2, 520.1, 548.8, 595.8, 631.6, 637.6, 671.3, 726.3, 769.1]
low_mhz        = [301.9, 320.7, 351.7, 375.2, 379.8, 403.3, 441.3, 470.5, 473.3, 501.1, 546.7, 582.7, 581.2, 614.7, 669.8, 711.3]
high_mhz       = [391.6, 412.0, 444.2, 467.6, 490.0, 515.6, 553.3, 582.6, 606.7, 636.5, 681.7, 717.8, 739.9, 775.5, 829.4, 870.3]
