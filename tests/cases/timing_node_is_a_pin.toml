clock = "CLK"
function = { Y = "CLK & A & !B" }
idle = { A = 0, B = 0 }
nodes = { B = "!(CLK & A)" }
[[arc]]
related = "A"
output = "Y"
sense = "positive_unate"
[leakage]
states = ["!CLK & !A & !B"]
