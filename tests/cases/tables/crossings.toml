[[cell]]
name = "pixel"
schematic = "cells/pixel.spice"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.71
temp = -20

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.71
temp = -20

[[spec]]
name = "crossing_pixel_inl"
figure = "pixel.inl_pct_72"
max = 2.0
unit = "% FS"
corners = ["fs_cold"]

[[spec]]
name = "crossing_mtr_triode"
figure = "pixel_op.triode_margin_mv"
min = 0
unit = "mV"
