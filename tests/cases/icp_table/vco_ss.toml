# ------------------------------------------------------------------------------
# vco_ss.toml    vco figures for the bandwidth estimate
# ------------------------------------------------------------------------------
# Schematic, signoff sim signoff/coufrac.toml vco --corner ss on 2026-12-22
# (125 C, 1.71 V, high resistor and capacitor sections), with the ring's
# route to the output buffer in the vco cell and the bias cell feeding
# i_vco. Each band's frequencies at the five control points were read from
# the tap periods of that run; Kvco is the slope between the second and
# fourth points, mid is the third point (vdd/2), low and high are the
# least and greatest of the five.

kvco_mhz_per_v = [137.0, 139.9, 137.4, 136.2, 167.6, 169.3, 167.2, 167.9, 201.5, 203.8, 201.0, 200.6, 241.7, 243.2, 239.4, 237.2]
mid_mhz        = [349.8, 366.8, 394.6, 414.9, 436.9, 457.6, 492.0, 516.3, 539.9, 564.5, 605.3, 635.3, 657.6, 687.1, 735.8, 770.9]
low_mhz        = [311.4, 327.4, 355.2, 375.2, 390.2, 409.6, 443.3, 467.6, 482.4, 506.4, 547.6, 577.0, 589.1, 617.1, 667.0, 701.9]
high_mhz       = [399.5, 416.5, 443.3, 462.6, 497.7, 518.2, 550.9, 574.5, 612.4, 637.5, 676.0, 704.6, 744.3, 774.2, 819.9, 853.2]
