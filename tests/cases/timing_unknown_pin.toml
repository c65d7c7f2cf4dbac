clock = "CLK"
function = { Y = "!(CLK & (A | E))" }
idle = { A = 0 }
[[arc]]
related = "A"
output = "Y"
sense = "negative_unate"
[leakage]
states = ["!CLK & !A"]
