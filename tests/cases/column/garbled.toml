# Column cycle cut off inside a table header
period = 30.0
[edges
edge = 0.2
