# ------------------------------------------------------------------------------
# vco_tt.toml    typical vco bench figures for the pump code table
# ------------------------------------------------------------------------------
# Schematic, signoff sim signoff/coufrac.toml vco --corner tt (20 uA on i_vco,
# output buffer and serializer loads). Each band's frequencies at the five
# control points were read from the tap periods of that run; Kvco is the slope
# between the second and fourth points, mid is the third point (0.9 V), low and
# high are the least and greatest of the five.

kvco_mhz_per_v = [184.3, 189.0, 191.0, 192.6, 229.2, 234.7, 236.6, 238.1, 282.4, 288.4, 289.8, 291.1, 344.0, 352.7, 354.2, 355.2]
mid_mhz        = [424.5, 452.8, 488.1, 522.8, 541.3, 576.3, 620.0, 663.0, 685.0, 728.0, 781.6, 834.1, 859.7, 911.9, 976.9, 1040.4]
low_mhz        = [370.6, 397.0, 431.3, 465.0, 474.1, 507.0, 549.6, 591.4, 602.0, 641.8, 695.1, 746.4, 757.8, 807.2, 870.8, 932.9]
high_mhz       = [500.5, 530.1, 565.1, 599.6, 635.6, 672.0, 715.4, 757.8, 800.9, 845.2, 898.2, 949.6, 1000.5, 1054.1, 1117.8, 1179.6]
