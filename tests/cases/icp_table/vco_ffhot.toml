# ------------------------------------------------------------------------------
# vco_ffhot.toml    vco figures for the bandwidth estimate
# ------------------------------------------------------------------------------
# Schematic, a copy of the deck that signoff sim signoff/coufrac.toml vco
# --corner ff wrote on 2026-12-22, with .temp 125 and vdd 1.71 V in place of
# -40 C and 1.89 V (ff models, low resistor and capacitor sections), run by
# ngspice with signoff's start-up file, with the ring's route to the output
# buffer in the vco cell and the output buffer with its 160 uA tails, the
# bias cell feeding i_vco. Each band's frequencies at the five control
# points were read from the tap periods of that run; Kvco is the slope
# between the second and fourth points, mid is the third point (vdd/2), low
# and high are the least and greatest of the five.

kvco_mhz_per_v = [175.0, 176.5, 175.0, 171.7, 215.5, 217.7, 215.8, 210.8, 263.2, 265.5, 261.0, 258.2, 320.3, 321.2, 318.2, 311.2]
mid_mhz        = [463.4, 493.4, 521.7, 557.5, 582.6, 619.1, 654.4, 698.2, 724.7, 770.2, 812.7, 866.2, 892.5, 947.7, 999.2, 1064.3]
low_mhz        = [412.1, 440.8, 469.2, 505.4, 518.9, 554.7, 589.7, 634.3, 647.0, 691.1, 733.7, 788.1, 797.9, 851.6, 903.8, 969.7]
high_mhz       = [525.7, 555.6, 582.9, 617.2, 659.4, 696.0, 729.4, 771.6, 818.7, 863.7, 904.6, 955.3, 1006.5, 1061.3, 1110.4, 1171.8]
