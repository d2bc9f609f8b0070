* 1.5 nH bond wire from the board to an IP pad, with the pad's 100 fF
.subckt bondpad board pad gnd
lwire board wire 1.5n
rwire wire pad 0.1       $ gold wire, about 20 mil
cpad pad gnd 100f
.ends bondpad
