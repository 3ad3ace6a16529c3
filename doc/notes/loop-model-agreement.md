# Transistor loop slower than the linear model

The linear model (model/mazclk/loop.py) is given the Kvco and pump current
that the loop bench measures at its preset, and the filter of the design
point. At tt it settles the 40 ps step in about 30 ns with a 5 ps undershoot,
while the transistor loop takes about 70 ns and does not undershoot
(model_error_pct 42.1%). At ss the transistor loop still holds 19 ps after
200 ns against a model that has settled in 40 ns (96.2%). At ff the two agree
within 13.1% (`signoff run signoff/mazclk.toml`, loop bench, schematic).

An overdamped, slower response points to a lower loop gain on transistors than
the measured DC pump current gives, and more so at ss. The pump's switches are
driven through cross-coupled gate pairs (cp-switch-drive.md), and the
detector's reset pulse is 43 ps at tt and 60 ps at ss, so a short pulse may
deliver less charge than Icp times its width. That has not been measured yet.
The next run is the charge per cycle of the cp_pulse bench against a set
offset of ref and fb (plus and minus 10 and 20 ps), which gives the pump's
small-signal gain at each corner for the model.
