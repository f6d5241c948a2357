# ------------------------------------------------------------------------------
# vco_ff.toml    vco figures for the bandwidth estimate
# ------------------------------------------------------------------------------
# Schematic, signoff sim signoff/coufrac.toml vco --corner ff on 2026-12-22
# (-40 C, 1.89 V, low resistor and capacitor sections), with the ring's
# route to the output buffer in the vco cell and the bias cell feeding
# i_vco. Each band's frequencies at the five control points were read from
# the tap periods of that run; Kvco is the slope between the second and
# fourth points, mid is the third point (vdd/2), low and high are the
# least and greatest of the five.

kvco_mhz_per_v = [226.5, 236.4, 241.6, 248.0, 282.2, 291.4, 299.3, 306.3, 349.0, 361.6, 370.0, 374.2, 427.5, 440.2, 447.9, 453.8]
mid_mhz        = [488.7, 529.0, 569.7, 620.3, 623.7, 673.6, 723.9, 787.1, 789.3, 851.2, 914.1, 990.8, 991.5, 1066.4, 1142.5, 1236.2]
low_mhz        = [419.6, 456.5, 495.2, 543.3, 537.5, 583.5, 631.9, 691.2, 682.8, 739.9, 798.8, 873.2, 859.7, 930.2, 1002.9, 1093.3]
high_mhz       = [593.9, 636.9, 679.6, 730.7, 754.5, 807.0, 860.0, 923.5, 951.2, 1015.5, 1080.1, 1156.8, 1187.6, 1267.0, 1344.2, 1437.8]
