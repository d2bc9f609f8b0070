.subckt supply_decap vdd vdda vss

* DAMPED BANKS
* Each pin's 1.5 nH wire and a plain MIM bank form a tank near 1 GHz whose only loss is the
* wire, and the dummy current rings it every bit. Each bank is therefore in series with
* res_high_po near the tank's characteristic impedance, sqrt(1.5n/108p) = 3.7 ohm. The MIM
* can sit over the blocks as sections of 30 x 30 um plates, each with its own resistor.
* VDDA carries the dummy current's 6 mA steps through its resistor, so it gets less: with
* 4.4 ohm its ripple was 50 mV at ss_cold, with 2.9 ohm 37 mV (eye).
xcvdd vdd vdddamp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=60             $ 108 pF
xrvdd vdddamp vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20      $ 20 sections, 4.4 ohm at tt
xcvdda vdda vddadamp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=60          $ 108 pF
xrvdda vddadamp vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=30    $ 30 sections, 2.9 ohm at tt
.ends supply_decap
