clock = "CLK"
function = { Y = "CLK & A & !B" }
idle = { A = 0, B = 0 }
[[arc]]
related = "A"
output = "Y"
sense = "positive_unate"
[leakage]
states = ["!CLK & !A & !B"]
[[setup]]
pin = "CLK"
edge = "rise"
when = "!A"
