# ------------------------------------------------------------------------------
# vco_ffhot.toml    vco figures for the bandwidth estimate
# ------------------------------------------------------------------------------
# Schematic, copy of the vco bench at ff, 125 C, 1.71 V with 19.67 uA on i_vco, as the bias cell sinks there (the bias bench gives 19.65 uA); its stop time allows a ring 1.8 times slower than the bench's estimate. Each band's frequencies at the five control points were
# read from the tap periods of that run; Kvco is the slope between the second
# and fourth points, mid is the third point (vdd/2), low and high are the least
# and greatest of the five.

kvco_mhz_per_v = [181.1, 181.7, 179.8, 176.7, 224.0, 224.8, 222.0, 217.5, 275.2, 275.9, 272.2, 266.3, 335.8, 336.1, 331.1, 323.2]
mid_mhz        = [480.0, 511.2, 540.6, 577.5, 608.1, 646.8, 683.0, 728.6, 764.1, 811.5, 855.8, 911.5, 952.2, 1009.9, 1063.8, 1131.4]
low_mhz        = [426.5, 457.0, 486.5, 524.0, 541.8, 579.7, 616.2, 662.4, 682.5, 729.0, 773.8, 830.4, 852.4, 909.2, 963.8, 1032.8]
high_mhz       = [544.5, 575.6, 603.8, 639.1, 688.3, 726.6, 760.6, 803.8, 862.0, 908.6, 950.8, 1003.4, 1071.4, 1128.1, 1179.1, 1242.6]
