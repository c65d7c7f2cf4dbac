# template table with an item that lost its source
[template]
cell_height = { value = 2.72 }

[layer]

[rule]
