* EN HELD HIGH
ren en vdd 1k
