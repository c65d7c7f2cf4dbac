clock = "CLK"
function = { Y = "CLK & A & !B" }
idle = { A = 0, B = 0 }
[[arc]]
related = "A"
output = "Y"
sense = "positive_unate"
[leakage]
states = ["!CLK & !A & !B"]
[pin_power]
A = ["CLK & A"]
