.subckt iref_source vdd iref gnd
iref vdd board 100u
xpad board iref gnd bondpad
.ends iref_source
