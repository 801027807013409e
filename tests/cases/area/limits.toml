# test input: a [[spec]] table as the locked specification writes it
kind = "cells"

[[spec]]
name = "ug_cell_area"
figure = "ug_cell.area_um2"
max = 18.768
unit = "um2"

[[spec]]
name = "ug_cell_area_stretch"
figure = "ug_cell.area_um2"
max = 15.0144
stretch = true
