# ------------------------------------------------------------------------------
# vco_sscold.toml    vco figures for the bandwidth estimate
# ------------------------------------------------------------------------------
# Schematic, copy of the vco bench at ss, -40 C, 1.71 V with 19.37 uA on i_vco, as the bias cell sinks there; its stop time allows a ring 1.8 times slower than the bench's estimate. Each band's frequencies at the five control points were
# read from the tap periods of that run; Kvco is the slope between the second
# and fourth points, mid is the third point (vdd/2), low and high are the least
# and greatest of the five.

kvco_mhz_per_v = [162.8, 165.6, 165.4, 165.1, 200.8, 203.8, 202.8, 202.4, 244.0, 247.0, 244.7, 243.3, 292.2, 294.7, 291.0, 288.8]
mid_mhz        = [350.9, 372.0, 406.3, 432.0, 444.9, 471.0, 513.1, 544.5, 559.1, 590.8, 641.8, 679.6, 694.6, 732.6, 793.2, 838.2]
low_mhz        = [316.7, 337.3, 371.3, 396.7, 402.8, 428.1, 470.1, 501.4, 507.8, 538.6, 589.6, 627.5, 633.0, 670.1, 731.3, 776.3]
high_mhz       = [413.9, 435.5, 468.8, 493.9, 522.2, 548.8, 589.7, 620.3, 652.8, 685.1, 734.2, 771.0, 806.3, 844.5, 902.5, 946.0]
