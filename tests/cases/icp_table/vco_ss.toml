# ------------------------------------------------------------------------------
# vco_ss.toml    vco figures for the bandwidth estimate
# ------------------------------------------------------------------------------
# Schematic, copies of the vco bench at ss, 125 C, 1.71 V with 16.5 uA on i_vco,
# as the bias cell sinks there. Bands 6 to 15 come from a run whose stop time
# allows a ring 1.8 times slower than the bench's estimate (the bench's own
# allowance of 1.3 let the seventh tap edge of bands 9 to 15 fall outside the
# run at the lower control points); bands 0 to 5 come from a run with the
# bench's own stop time, in which they measured in full. Each band's
# frequencies at the five control points were read from the tap periods; Kvco
# is the slope between the second and fourth points, mid is the third point
# (vdd/2), low and high are the least and greatest of the five.

kvco_mhz_per_v = [145.0, 146.9, 145.0, 144.5, 178.6, 180.5, 177.5, 176.4, 214.4, 216.7, 212.2, 210.1, 257.7, 259.4, 253.3, 250.7]
mid_mhz        = [363.1, 380.6, 410.2, 430.6, 457.2, 478.5, 515.0, 540.4, 570.5, 596.4, 639.9, 670.6, 703.3, 734.2, 786.3, 822.8]
low_mhz        = [322.0, 338.7, 368.3, 389.1, 406.9, 427.4, 464.3, 489.7, 509.5, 534.4, 578.6, 609.3, 629.9, 659.9, 712.9, 749.6]
high_mhz       = [415.2, 432.9, 461.0, 481.2, 521.4, 543.0, 577.5, 602.0, 648.4, 674.4, 715.5, 743.9, 795.6, 826.4, 875.2, 910.1]
