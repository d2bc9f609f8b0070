.include ../../spice/input_term.spice
.include ../../spice/ctle.spice
.include ../../spice/la_core.spice
.include ../../spice/peaking_inductor.spice
.include ../../spice/output_stage.spice
.include ../../spice/current_dac.spice
.include ../../spice/bias_gen.spice
.include ../../spice/saadrv.spice
.include bondpad.spice
.include vcsel.spice
.include iref.spice

.subckt channel inb inn_b padp padn mod0 mod1 mod2 bias0 bias1 bias2 eq0 eq1 vddb vddab
xdut padp padn out m0 m1 m2 b0 b1 b2 e0 e1 iref vdd vdda vss saadrv

* supplies and ground
xwvdd vddb vdd vss bondpad
xwvdda vddab vdda vss bondpad
xwvss 0 vss vss bondpad

* data inputs
xwinp inb padp vss bondpad
xwinn inn_b padn vss bondpad

* settings pins, static levels from the board
xwm0 mod0 m0 vss bondpad
xwm1 mod1 m1 vss bondpad
xwm2 mod2 m2 vss bondpad
xwb0 bias0 b0 vss bondpad
xwb1 bias1 b1 vss bondpad
xwb2 bias2 b2 vss bondpad
xwe0 eq0 e0 vss bondpad
xwe1 eq1 e1 vss bondpad

* reference current
xiref vddb iref vss iref_source

* laser: anode wire to the board supply, cathode wire to OUT
xwanode vddab anode 0 bondpad
xlaser anode cathode vcsel
xwout cathode out vss bondpad
.ends channel
