* bench reference current, 100 uA from VDD into IREF, with its pad and wire
.subckt iref_source vdd iref gnd
iref vdd board 100u
xpad board iref gnd bondpad
.ends iref_source
