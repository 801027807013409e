[[spec]]
name = "ug_cell_area"
max = 18,768
