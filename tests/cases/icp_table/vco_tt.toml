# ------------------------------------------------------------------------------
# vco_tt.toml    typical vco bench figures for the pump code table
# ------------------------------------------------------------------------------
# Schematic, signoff sim signoff/coufrac.toml vco --corner tt on 2026-12-22,
# with the ring's route to the output buffer in the vco cell (bias cell at
# pump code 6, output buffer and serializer loads). Each band's frequencies
# at the five control points were read from the tap periods of that run;
# Kvco is the slope between the second and fourth points, mid is the third
# point (0.9 V), low and high are the least and greatest of the five.

kvco_mhz_per_v = [177.6, 183.0, 184.8, 186.9, 219.8, 224.8, 227.2, 230.2, 268.9, 274.8, 277.3, 277.7, 324.2, 331.1, 333.7, 333.7]
mid_mhz        = [410.3, 437.4, 471.3, 505.4, 518.3, 551.5, 593.4, 635.0, 648.0, 688.9, 740.1, 790.2, 800.8, 850.5, 912.6, 972.6]
low_mhz        = [358.4, 383.6, 416.6, 449.2, 453.7, 485.2, 526.0, 566.1, 569.2, 607.3, 657.4, 706.7, 705.7, 751.9, 812.7, 871.8]
high_mhz       = [483.8, 512.1, 546.4, 579.6, 608.5, 643.8, 685.2, 725.9, 758.6, 801.0, 851.5, 900.7, 934.5, 985.2, 1045.6, 1104.4]
