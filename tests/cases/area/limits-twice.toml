[[spec]]
name = "ug_cell_area"
max = 18.768

[[spec]]
name = "ug_cell_area"
max = 20.0
