# ------------------------------------------------------------------------------
# vco_sscold.toml    vco figures for the bandwidth estimate
# ------------------------------------------------------------------------------
# Schematic, a copy of the deck that signoff sim signoff/coufrac.toml vco
# --corner ss wrote on 2026-12-22, with .temp -40 in place of 125 (ss
# models, high resistor and capacitor sections, 1.71 V), run by ngspice with
# signoff's start-up file, with the ring's route to the output buffer in the
# vco cell and the output buffer with its 160 uA tails, the bias cell
# feeding i_vco. Each band's frequencies at the five control points were
# read from the tap periods of that run; Kvco is the slope between the
# second and fourth points, mid is the third point (vdd/2), low and high are
# the least and greatest of the five.

kvco_mhz_per_v = [154.1, 156.9, 155.7, 157.0, 187.3, 190.1, 192.0, 192.9, 225.3, 229.8, 229.1, 232.0, 269.4, 277.4, 276.3, 276.9]
mid_mhz        = [334.6, 355.3, 386.8, 410.1, 421.2, 445.2, 485.1, 514.1, 524.5, 554.3, 601.1, 636.5, 645.4, 680.0, 736.4, 779.6]
low_mhz        = [303.2, 322.2, 353.7, 377.9, 382.5, 406.1, 444.8, 473.5, 477.3, 505.7, 552.5, 588.3, 589.0, 622.4, 678.0, 719.9]
high_mhz       = [394.0, 414.5, 446.1, 469.9, 493.2, 519.2, 557.5, 587.3, 612.2, 642.5, 689.3, 724.3, 749.8, 786.2, 840.8, 883.0]
