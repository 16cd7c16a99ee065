kind = "cells"

[[spec]]
name = "area_demo"
figure = "demo_1.area_um2"
max = 19.9584
unit = "um2"

[[spec]]
name = "area_demo_kit"
figure = "demo_1.area_um2"
max = 18.144
stretch = true
