# Detector reset width

With a NAND and three inverters in the reset path the overlap of up and dn was 64 ps at tt. One inverter (the least that keeps the reset polarity) still gave 51 ps, because the loop through the NAND, the reset discharge, the evaluate node and the isolating inverter already exceeds 40 ps at minimum size. The reset discharge (3 fins), the evaluate-node restore (3 fins), the isolating inverter PMOS, the NAND NMOS (3 fins) and the reset driver (4 fins) were widened, which gave 43 ps at tt, 60 ps at ss and 33 ps at ff in the detector bench.
