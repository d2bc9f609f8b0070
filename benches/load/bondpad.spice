.subckt bondpad board pad gnd
lwire board wire 1.5n
rwire wire pad 0.1       $ gold wire, about 20 mil
cpad pad gnd 100f
.ends bondpad
