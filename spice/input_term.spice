.subckt input_term inp inn vcm vdd vss

* TERMINATION
xrtp inp vcm vss sky130_fd_pr__res_high_po w=12 l=0.55    $ 50 ohm
xrtn inn vcm vss sky130_fd_pr__res_high_po w=12 l=0.55

* COMMON MODE
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=1.41 l=22.64    $ 5.5 kohm
xrbot vcm vss vss sky130_fd_pr__res_high_po w=1.41 l=52.99    $ 12.5 kohm, 1.25 V at 0.1 mA
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30            $ 1.8 pF
.ends input_term
