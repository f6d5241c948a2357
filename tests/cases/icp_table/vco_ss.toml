# ------------------------------------------------------------------------------
# vco_ss.toml    vco figures for the bandwidth estimate
# ------------------------------------------------------------------------------
# Schematic, signoff sim signoff/coufrac.toml vco --corner ss on 2026-12-22
# (125 C, 1.71 V, high resistor and capacitor sections), with the ring's
# route to the output buffer in the vco cell and the output buffer with its
# 160 uA tails, the bias cell feeding i_vco. Each band's frequencies at the
# five control points were read from the tap periods of that run; Kvco is
# the slope between the second and fourth points, mid is the third point
# (vdd/2), low and high are the least and greatest of the five.

kvco_mhz_per_v = [138.1, 139.3, 137.7, 137.8, 168.6, 170.6, 168.4, 166.3, 203.2, 205.4, 202.8, 202.3, 244.1, 245.7, 241.8, 239.2]
mid_mhz        = [351.2, 367.8, 395.9, 416.1, 438.9, 459.6, 494.0, 518.7, 542.9, 567.8, 608.8, 639.0, 662.6, 692.4, 741.6, 777.0]
low_mhz        = [312.4, 328.2, 356.4, 376.5, 391.4, 411.1, 445.2, 469.7, 485.0, 509.2, 550.3, 579.8, 593.3, 621.6, 672.0, 707.4]
high_mhz       = [400.8, 417.9, 444.7, 464.3, 500.1, 520.6, 553.5, 577.3, 616.0, 641.3, 680.2, 709.0, 750.1, 780.4, 826.5, 860.1]
