saadrv LA offset: DC sweep at the pads, DC-coupled at the VCM of the corner
.include ../spice/input_term.spice
.include ../spice/la_core.spice
.include ../spice/peaking_inductor.spice
.include ../spice/output_stage.spice
.include ../spice/current_dac.spice
.include ../spice/bias_gen.spice
.include load/bondpad.spice
.include load/iref.spice
.include load/vcsel.spice

* BOARD
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
xpvdd vdd vddi 0 bondpad
xpvdda vdda vddai 0 bondpad
xpvss 0 vssi 0 bondpad
xiref vdd iref 0 iref_source
xpanode vdda anode 0 bondpad
xlaser anode cathode vcsel
xpout cathode out 0 bondpad

* DC-COUPLED SOURCE, 50 OHM PER SIDE
* vdiff is the differential EMF, split about vcmsrc. vcmsrc is moved to the corner's VCM below.
vcmsrc srccm 0 dc 1.25
vdiff diff 0 dc 0
esp srcp srccm diff 0 0.5
esn srcn srccm diff 0 -0.5
rsp srcp inpb 50
rsn srcn innb 50
xpinp inpb inp 0 bondpad
xpinn innb inn 0 bondpad

* LIMITING AMPLIFIER
xterm inp inn vcm vddi vssi input_term
xla inp inn gatep gaten pk1p pk1n cm2 pk2p pk2n nbias vddi vssi la_core
xl1p vddi pk1p peaking_inductor l=14n
xl1n vddi pk1n peaking_inductor l=14n
xl2p cm2 pk2p peaking_inductor l=2.5n
xl2n cm2 pk2n peaking_inductor l=2.5n

* OUTPUT STAGE AS THE LOAD, 6 MA MODULATION, 4 MA BIAS
xout gatep gaten out tail ibias vcasc vddai vssi output_stage
xmod tail vddi vssi vddi ndac ncasc vddi vssi current_dac base=1
xbias ibias vssi vddi vssi ndac ncasc vddi vssi current_dac base=2
xbias_gen iref nbias ndac ncasc vcasc vddi vddai vssi bias_gen

* DECOUPLING AS AT THE TOP LEVEL
xcvdd vddi vssi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10
xcvdda vddai vssi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10

.control
save vcm inp inn gatep gaten
op
let value = v(vcm)
set vcm_v = $&value
alter vcmsrc dc = $vcm_v

* Coarse sweep, then a fine one around its crossing
dc vdiff -60m 60m 1m
let out = v(gatep) - v(gaten)
meas dc coarse when out=0 cross=1
let start = coarse - 2m
let stop = coarse + 2m
set fine_start = $&start
set fine_stop = $&stop
dc vdiff $fine_start $fine_stop 10u
let out = v(gatep) - v(gaten)
let pad = v(inp) - v(inn)
meas dc pad_at_zero find pad when out=0 cross=1
let offset_mv = 1000*pad_at_zero
echo "offset_mv = $&offset_mv"
.endc
.end
