[[spec]]
name = "ug_cell_area"
min = 1.0
