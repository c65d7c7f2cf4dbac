clock = "CLK"
function = { Y = "!(CLK & A)" }
idle = { A = 0 }
[[arc]]
related = "A"
output = "Y"
sense = "negative_unate"
