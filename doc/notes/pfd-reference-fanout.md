# Reference fan-out in the detector bench

The first complete detector bench drove the four detectors from one shared reference buffer, while each fb input had its own. The heavier load delayed ref by about 3.5 ps, so the tt run read an up-minus-dn width of 1.5 ps for a 5 ps lag and -23.5 ps for a 20 ps lead. Every detector now has its own pair of reference inverters, and the same run reads 5.4 ps and -20.0 ps.
