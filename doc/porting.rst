.. ----------------------------------------------------------------------------
.. porting.rst  charge pump changes from the 1.8 V original
.. ----------------------------------------------------------------------------

===============================
Charge pump porting note
===============================

1. Design
=========

The pump (cell ``cp``) steers a source current and a sink current between the
loop filter (``out``) and an idle node that a unity-gain buffer holds at
``out``. UP enables the sink and lowers ``out``, and DN enables the source.
Both currents mirror from one reference branch, a degenerated NMOS diode that
takes ``iref`` from ``cpbias``. A replica branch carries the same source and
sink currents as the main branch. Two error amplifiers hold the current-source
drains of the replica at the voltages of the main branch, so the source
current equals the sink current at every control voltage.

The current is Icp = unit x (12 + code), set by a fixed base of 12 units and
five binary groups that are switched at their gates. A unit is 320 fins with
60 mV of degeneration (8 kOhm), sized for 7.5 uA, and the reference diode is
8 units. ``cpbias`` sets Iref = vcal_mid / Rb with Rb = 5.42 kOhm and gives
the calibration taps vcal_lo, vcal_mid and vcal_hi as 10/28, 13/28 and 16/28
of VDD.

The design follows the type 2 current-match pump of *A Low Spurious Tones of
5-GHz CMOS Frequency Synthesizer with New Current-Match Charge Pump*, section
2.2.1. That pump ran from 1.8 V over a control range of 0.25 to 1.55 V (its
Table 11). mazclk has 0.665 V at the slow corner and a control range of 0.20 to
0.45 V, so four parts were changed.

2. Changes
==========

The changes are listed below.

=====================  ==================================  ==========================================
Part                   1.8 V original                      mazclk
=====================  ==================================  ==========================================
Current sources        cascoded mirrors (M5, M6)           single devices with 60 mV resistor
                                                           degeneration, 320 fins a 7.5 uA unit
Drain matching         OP2 and OP3 on the source and       NMOS-input amplifier on vbp, PMOS-input
                       sink drains                         amplifier on a regulated replica switch
Idle node buffer       rail-to-rail OP1, 65 dB, 85 MHz     two-stage, complementary input, class-A
                                                           output sized for the full steered current
Switches               transmission gates                  one PMOS (source) or NMOS (sink) device,
                                                           steering between out and idle, driven
                                                           by cross-coupled NOR and NAND gates
Trim                   none                                5 bits, binary groups switched at the gate
=====================  ==================================  ==========================================

3. Headroom
===========

A cascode needs a saturation voltage of its own on top of the current source,
and 0.665 V less a control voltage of 0.45 V leaves about 0.21 V for the whole
source side. The cascodes are therefore replaced by source degeneration and by
the error amplifiers. A resistor holds 60 mV (57 mV at ss, because Iref and the
resistors track), which lowers the current's sensitivity to threshold offset
and raises the output resistance by about three. The error amplifiers then
remove what output resistance is still missing, because they hold the replica
drains at the main drains rather than relying on a high impedance.

The headroom at the two ends of the range is shared as below (ss, 33 units,
then code 17 of a 16-unit base, schematic, scratch sweep of the pump deck
before the loop core was scaled in impedance by five).

==================  ===========  ===========  ==============  =============
Control voltage     Resistor     Array        Switch          Node
==================  ===========  ===========  ==============  =============
0.45 V, source      57 mV        0.11 V       48 mV           va = 0.498 V
0.20 V, sink        57 mV        0.10 V       39 mV           vc = 0.161 V
==================  ===========  ===========  ==============  =============

The steering switches are small (40 fins) on purpose. At the far end of the
range each switch saturates and holds its current-source drain away from the
rail, like a cascode that costs nothing when it is not needed. The source drain
va never falls below about 0.3 V and the sink drain vc never rises above VDD
less one Vgs, so the source amplifier can use an NMOS pair and the sink
amplifier a PMOS pair without a rail-to-rail input stage.

Both amplifier loops see a second integrator at the replica drain, so each
compensation capacitor (10 pF) has a 2 kOhm resistor in series to add a zero.
Weak pull-downs on vbp and on the replica drain vb prevent a starved state in
which the replica carries no current.

4. Rail-to-rail buffer
======================

The buffer must follow ``out`` from 0.20 to 0.45 V and also absorb the full
steered current while only one of UP and DN is asserted. The original OP1 had
rail-to-rail input and output on 1.8 V. Here the input stage has an NMOS pair
and a PMOS pair whose outputs are summed, so one pair conducts at each end of
the range, and a class-A NMOS output stage drives the idle node. Its load is 64
units of the bias, one 20480-fin device on the pbias mirror degenerated by
125 Ohm. A 5 pF Miller capacitor with a 200 Ohm nulling resistor keeps it
stable on the idle node and, in calibration, on C1 and C2 of the filter.

In calibration (force1 and force0 not both low) the buffer input moves from
``out`` to vcal_lo, vcal_mid or vcal_hi, and transmission gates connect the
buffer output to ``out`` and to ``c1``.

5. Switch style
===============

The transmission gates of the original widen the control range on 1.8 V. On
0.7 V a transmission gate would add the capacitance of a second device for
little conductance, because the PMOS of a sink gate and the NMOS of a source
gate have almost no overdrive in this range. The pump uses current steering
with one device a side, so each current source runs without interruption and
its drain moves only by the difference between ``out`` and the idle node.

The switches are not driven from the detector outputs directly. The source
pair sits on va (about 0.36 V at a control voltage of 0.288 V), so both of its
PMOS switches are off while dn and dnb cross near mid rail, and the charge that
va collects in that gap reaches the idle node after the pulse instead of
``out``. Each pair is therefore driven by a cross-coupled gate pair (NOR for
the source, NAND for the sink) that turns the idle switch off only after the
out switch is on and the out switch off only after the idle switch is on. A
pair then starts and ends its pulse on edges of the same direction at the
same gate, so the switch threshold, which differs between the PMOS and NMOS
sides, drops out of the pulse width. The source pulse runs from dn rising to
dnb rising and the sink pulse from up rising to upb rising through one
inverter each, and these edges are mirror images in the detector.

6. Results
==========

The mismatch figures below are schematic, from the pump bench
(``bench/cp.sp``) and the mismatch run (``bench/cp_mismatch.tcl``) in the CI
run of commit 6c555ce, on the loop core scaled in impedance by five. Both
benches drive code 21 only, the pump's nominal 33 units.

=========================================  ==========  ==========  ==========  ===========
Figure                                     tt          ss          ff          Limit
=========================================  ==========  ==========  ==========  ===========
Mismatch, 0.20 to 0.45 V, code 21          0.21%       0.48%       0.20%       2%
Mismatch run, code 21, worst of 30 seeds   1.56%                               4%
=========================================  ==========  ==========  ==========  ===========

The pump bench also prints the code-21 currents at 0.325 V and the supply
current of pump and bias, but no recorded run of the scaled pump keeps them,
so they are not given here. The trim law's currents at other codes, the
buffer's offset and the buffer's bandwidth were not measured on the scaled
pump.

The pulse bench (``bench/cp_pulse.sp``) drives the pump from the detector with
aligned 250 MHz inputs, so UP and DN both pulse for the reset width every
cycle, as in lock. It starts from the DC operating point with the filter at
0.288 V and reads the net charge into the filter over eight whole cycles,
divided by Icp. A positive figure means that DN wins and the pump raises
vctrl. The results with the switch drivers, and without them in brackets, are
given below (schematic, 0.288 V, single wire loads, ``signoff sim
signoff/mazclk.toml cp_pulse`` at each corner on commit 7806517, and in
brackets on the direct drive before it, both before the loop core was scaled
in impedance by five). They were taken when the pump's base was 16 units, so
codes 8 and 17 are 24 and 33 units, which are codes 12 and 21 of the present
12-unit base.

=============================  ==================  ==================  ==================  =======
Figure                         tt                  ss                  ff                  Target
=============================  ==================  ==================  ==================  =======
Net charge / Icp, code 8       -0.64 (-14.8) ps    1.37 (-14.8) ps     -1.53 (-12.9) ps    1.5 ps
Net charge / Icp, code 17      -0.34 (-14.0) ps    1.68 (-13.9) ps     -1.24 (-12.3) ps    1.5 ps
Idle node to ``out``, worst    2.3 (2.5) mV        2.2 (2.5) mV        2.5 (2.9) mV
=============================  ==================  ==================  ==================  =======

The 1.5 ps target is the pump's own design target, chosen to keep the static
phase error well inside the specification's 5 ps. It is not a limit of the
specification. The code 17 figure at ss and the code 8 figure at ff are still
outside 1.5 ps.
