# ------------------------------------------------------------------------------
# vco_tt.toml    typical vco bench figures for the pump code table
# ------------------------------------------------------------------------------
# Schematic, signoff sim signoff/coufrac.toml vco --corner tt on 2026-12-22,
# with the ring's route to the output buffer in the vco cell and the output
# buffer with its 160 uA tails (bias cell at pump code 6, output buffer and
# serializer loads). Each band's frequencies at the five control points were
# read from the tap periods of that run; Kvco is the slope between the
# second and fourth points, mid is the third point (0.9 V), low and high are
# the least and greatest of the five.

kvco_mhz_per_v = [178.9, 183.9, 186.2, 188.1, 222.4, 227.1, 231.4, 231.7, 271.9, 279.0, 280.4, 283.1, 330.8, 338.5, 338.6, 339.6]
mid_mhz        = [412.0, 439.4, 473.6, 507.5, 521.3, 554.8, 597.3, 639.5, 653.5, 694.9, 746.3, 797.8, 810.8, 861.0, 923.9, 985.5]
low_mhz        = [359.8, 385.1, 418.2, 451.1, 456.4, 487.8, 529.1, 569.3, 573.4, 612.3, 663.1, 712.7, 713.6, 761.1, 822.6, 882.1]
high_mhz       = [486.1, 514.6, 548.9, 582.5, 612.7, 648.2, 690.4, 730.9, 765.0, 808.6, 859.5, 909.6, 946.7, 998.4, 1059.8, 1119.4]
