* INPUT-REFERRED NOISE AT THE PADS
* Output noise at the output-pair gates over the pad-to-gate gain, from 10 MHz to 3 GHz.
* The deck names its AC source vnoise.
.options sparse

.control
save padp padn xrig.xdut.gatep xrig.xdut.gaten
ac dec 50 10meg 3g
let pad_gain = mag(v(xrig.xdut.gatep, xrig.xdut.gaten)/v(padp, padn))

* .noise saves nothing while a node save list is active, and KLU breaks it
delete all
noise v(xrig.xdut.gatep, xrig.xdut.gaten) vnoise dec 50 10meg 3g
setplot noise1
let density = onoise_spectrum/{ac1.pad_gain}
let points = length(density)
let upper = density[1,points-1]
let lower = density[0,points-2]
let step = frequency[1,points-1] - frequency[0,points-2]
let area = 0.5*(upper^2 + lower^2)*step
let vn_in_mv = 1000*sqrt(mean(area)*length(area))
echo "vn_in_mv = $&vn_in_mv"
.endc
