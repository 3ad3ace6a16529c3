# cp: slow ringing of the replica loops

With a plain 2 pF capacitor on vbp and 0.5 pF on the sink amplifier output, a
120 ns transient of the pump with cpbias and the filter at tt (UP for 300 ps
and DN for 100 ps every 4 ns, scratch run in build/work/cp) rang without
settling. vbp moved between 0.46 and 0.50 V and the sink amplifier output
between 0.04 and 0.28 V with a period of about 40 to 60 ns.

The cause is that each loop integrates twice, once on its compensation
capacitor and once on the high-impedance replica drain. A series resistor on
each capacitor adds a zero. With 10 kOhm and 2 pF on both loops (5 kOhm and
20 kOhm were also tried and also settle), vbp stays within 0.4782 +- 0.0002 V
at the same phase of every cycle from 88 to 114 ns and the sink amplifier
output only follows the slow drift of out.
