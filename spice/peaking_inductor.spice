.subckt peaking_inductor a b l=2n
* The PDK has no inductor, so the spiral is a lumped model kept outside the drawn core
lspiral a series {l}
rspiral series b {1.5708e9*l}    $ Q of 8 at 2 GHz (2 pi x 2 GHz x l / 8)

* Interwinding and underpass capacitance, estimated at 5 fF plus 2 fF per nH for a thick top-metal
* spiral (15 fF at 5 nH, 25 fF at 10 nH)
cwinding a b {5f + 2f*l/1n}
.ends peaking_inductor
