# ------------------------------------------------------------------------------
# vco_ff.toml    vco figures for the bandwidth estimate
# ------------------------------------------------------------------------------
# Schematic, copy of the vco bench at ff, -40 C, 1.89 V with 23.78 uA on i_vco (the bias bench gives 23.42 uA there). Each band's frequencies at the five control points were
# read from the tap periods of that run; Kvco is the slope between the second
# and fourth points, mid is the third point (vdd/2), low and high are the least
# and greatest of the five.

kvco_mhz_per_v = [238.8, 247.1, 252.3, 256.0, 300.1, 309.1, 315.3, 321.2, 375.3, 386.0, 391.0, 394.4, 462.1, 474.1, 479.8, 483.2]
mid_mhz        = [517.1, 559.8, 602.7, 655.9, 665.2, 719.5, 773.0, 839.9, 853.9, 920.8, 987.0, 1069.0, 1091.2, 1173.3, 1254.4, 1354.6]
low_mhz        = [444.0, 483.7, 524.3, 575.6, 573.8, 623.8, 674.8, 739.1, 739.4, 801.8, 865.3, 945.1, 949.3, 1026.7, 1105.0, 1203.1]
high_mhz       = [627.0, 672.3, 715.9, 769.3, 803.3, 860.5, 915.3, 981.7, 1025.7, 1095.2, 1162.2, 1243.9, 1302.1, 1387.3, 1468.9, 1567.8]
