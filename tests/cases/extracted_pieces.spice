* two pieces of y, with a capacitor between them that the sum leaves out
.subckt dp_piece CLK VGND x
C0 y VGND 1.5e-15
C1 CLK y__1
+ 2e-16
C2 y y__1 9e-15
C3 x y__1 0.03f
C4 y CLK 4a
C5 x VGND 2e-16
C6 yb VGND 7e-15
.ends
