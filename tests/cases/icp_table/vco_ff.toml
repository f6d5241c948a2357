# ------------------------------------------------------------------------------
# vco_ff.toml    vco figures for the bandwidth estimate
# ------------------------------------------------------------------------------
# Schematic, signoff sim signoff/coufrac.toml vco --corner ff on 2026-12-22
# (-40 C, 1.89 V, low resistor and capacitor sections), with the ring's
# route to the output buffer in the vco cell and the output buffer with its
# 160 uA tails, the bias cell feeding i_vco. Each band's frequencies at the
# five control points were read from the tap periods of that run; Kvco is
# the slope between the second and fourth points, mid is the third point
# (vdd/2), low and high are the least and greatest of the five.

kvco_mhz_per_v = [229.0, 238.3, 243.9, 249.1, 284.1, 296.4, 304.6, 309.4, 359.1, 369.3, 375.5, 380.7, 440.5, 452.4, 458.0, 462.9]
mid_mhz        = [490.8, 531.5, 572.6, 623.8, 627.3, 678.1, 729.4, 793.5, 798.1, 861.9, 925.5, 1002.6, 1008.7, 1086.2, 1164.0, 1259.5]
low_mhz        = [421.1, 458.5, 497.4, 546.1, 540.6, 586.9, 635.2, 695.7, 689.1, 747.5, 808.3, 883.4, 874.3, 946.4, 1021.0, 1114.0]
high_mhz       = [597.4, 640.5, 683.3, 734.9, 760.2, 814.8, 867.2, 932.0, 963.1, 1029.2, 1093.8, 1173.8, 1210.1, 1291.1, 1370.3, 1464.8]
