# Loop bring-up, one block at a time

The loop bench was closed first on the stand-ins of bench/aids/aids.sp and then
with the transistor blocks swapped in one group at a time, all at tt. Each
step and what it changed is listed below. The runs were made with
`tclsh bench/loop.tcl -aids "..."` outside signoff, on the header and kit cells
of a signoff run, and are bring-up runs, not signed-off figures.

| Step | Blocks on transistors | What changed |
|---|---|---|
| 1 | none | Loop settled from 32 ps to 3.1 ps in 300 ns, model within 17%. |
| 2 | pfd, prescaler, counters | No DC operating point (gmin and source stepping fail), so the runs moved to uic. fdiv rose 39 ps after the start and set DN. The first-edge run was added, and fdiv was started high (loop-start-state.md). The lock run cost 5 s of CPU per simulated ns at a 1 ps step, so the step was raised to 2.5 ps and the run cut to 200 ns (loop-cpu-time.md). |
| 3 | and cp, cpbias, lpf | `.ic v(xdut.vctrl)` named no node and vctrl started at 0 V, which the bench now treats as an error. The pump currents at the preset were 49.2 and 49.3 uA. |
| 4 | every block | Band 7 was chosen at 0.288 V with Kvco = -4.79 GHz/V and trim code 8 (35.7 uA). The prescaler and counter clock rose at the start and gave an fdiv edge at 63 ps, so they start high too. The loop locked to a static phase error of -14 ps after an excursion of -80 ps that lasted 100 ns while the pump's replica loops settled from uic (lock error 80.8 ps, spur -49.8 dBc, power 1.29 mW). |
| 5 | every block, pump preset | From uic, the device charges of the pump's large arrays started at zero and kicked the idle node to 0.64 V. The idle node then sat 20 to 30 mV above the pump output, and the charge shared at each steering edge cancelled the loop's correction, so the phase error ran away to -676 ps. The lock deck now starts from a DC operating point, which converges with rshunt = 1e10 and the pump held at its own idle operating point. |
| 6 | every block, pump switch drive | The pump switches are now driven by cross-coupled gate pairs (cp-switch-drive.md), and the detector starts reset. At tt the loop locked with a lock error of 2.85 ps and a static phase error of 1.78 ps, and at ff 5.23 and 3.60 ps. At ss it settles too slowly (loop-ss-start.md, loop-model-agreement.md). |
