saadrv LA ac: pads to the output-pair gates, with the output stage, its DACs and the VCSEL as the load
.param modcode=5 biascode=2 eqcode=0
.include load/board.spice

.include load/ac_source.spice

.control
save padp padn xrig.xdut.gatep xrig.xdut.gaten
op
let gate_cm = (v(xrig.xdut.gatep) + v(xrig.xdut.gaten))/2
set gate_cm_v = $&gate_cm

ac dec 50 1meg 20g
let gain_lin = mag(v(xrig.xdut.gatep, xrig.xdut.gaten)/v(padp, padn))
let pad = mag(v(padp, padn))
meas ac g0 find gain_lin at=10meg
meas ac pad0 find pad at=10meg
meas ac gmax max gain_lin from=10meg to=20g
let g3 = g0/sqrt(2)
meas ac f3 when gain_lin=g3 fall=1
let gain_db = 20*log10(g0)
let bw_ghz = f3/1e9
let peaking_db = 20*log10(gmax/g0)
let pad_mv = 1000*pad0

* response record for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain_lin

echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
echo "pad_mv = $&pad_mv"
echo "gate_cm_v = $gate_cm_v"
.endc
.end
