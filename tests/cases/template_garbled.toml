# template table cut off in the middle of an item
[template]
cell_height = { value = 2.72, source = "hd tech
