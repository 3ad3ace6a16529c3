# cpbias: start-up left on

In the first cpbias the device that senses the bias current (one fin) was
weaker than the long pull-down on the sense node, so the start-up inverter
stayed on and added its current to the mirror. Iref read 30 uA at tt instead
of 12 uA in a 300 ns power-up transient of cpbias alone. The sense device has
four fins now, the start-up releases (kick below 1 mV) and Iref reads
12.0 uA at tt, 9.4 uA at ss and 15.8 uA at ff.
