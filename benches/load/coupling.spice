* AC COUPLING
ccoupp srcp inb_ac 100n
ccoupn srcn inn_b 100n
