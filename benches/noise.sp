saadrv LA noise: input-referred to the pads, 10 MHz to 3 GHz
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

* AC-COUPLED SOURCE, 50 OHM PER SIDE
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp coupp 50
rsn srcn coupn 50
ccp coupp inpb 100n
ccn coupn innb 100n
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

* KLU breaks .noise
.options sparse

.control
save inp inn gatep gaten
ac dec 50 10meg 3g
let pad_gain = mag((v(gatep) - v(gaten))/(v(inp) - v(inn)))
* .noise saves nothing while a node save list is active
delete all
noise v(gatep, gaten) vsp dec 50 10meg 3g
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
.end
