clock = "CLK"
function = { Y = "!(CLK & A)" }
idle = { A = 0 }
[[arc]]
related = "A"
output = "Y"
[leakage]
states = ["!CLK & !A"]
