# ------------------------------------------------------------------------------
# vco_ffhot.toml    vco figures for the bandwidth estimate
# ------------------------------------------------------------------------------
# Schematic, a copy of the deck that signoff sim signoff/coufrac.toml vco
# --corner ff wrote on 2026-12-22, with .temp 125 and vdd 1.71 V in place
# of -40 C and 1.89 V (ff models, low resistor and capacitor sections),
# run by ngspice with signoff's start-up file, the ring's route to the
# output buffer in the vco cell and the bias cell feeding i_vco. Each
# band's frequencies at the five control points were read from the tap
# periods of that run; Kvco is the slope between the second and fourth
# points, mid is the third point (vdd/2), low and high are the least and
# greatest of the five.

kvco_mhz_per_v = [174.2, 175.3, 174.2, 170.9, 215.0, 216.1, 214.0, 209.9, 261.4, 263.6, 259.3, 256.5, 317.5, 318.7, 315.3, 308.6]
mid_mhz        = [462.6, 492.5, 520.5, 556.3, 581.0, 617.8, 652.7, 696.4, 722.3, 767.5, 809.7, 862.9, 888.3, 943.1, 994.1, 1058.7]
low_mhz        = [411.2, 440.3, 468.5, 504.1, 517.7, 553.7, 588.3, 632.7, 645.3, 689.0, 731.3, 785.3, 794.6, 847.7, 899.5, 964.8]
high_mhz       = [524.7, 554.7, 581.5, 615.7, 657.8, 694.1, 727.4, 769.3, 815.7, 860.4, 900.9, 951.4, 1001.4, 1055.8, 1104.3, 1165.3]
