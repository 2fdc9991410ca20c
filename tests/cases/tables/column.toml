[[cell]]
name = "pixel"
layout = "build/gds/pixel.gds"
schematic = "cells/pixel.spice"

[[cell]]
name = "trim_dac"
schematic = "cells/trim_dac.spice"

[[spec]]
name = "review_dac_centre"
figure = "trim_dac.code16_mv"
min = -0.1
max = 0.1
unit = "mV"

[[spec]]
name = "review_pixel_inl"
figure = "pixel.inl_pct_72"
max = 2.0
unit = "% FS"

[[spec]]
name = "review_gain_ratio_mismatch"
figure = "gain.ratio"
min = 8
samples = 3
corners = ["ff_hot"]
