.. ---------------------------------------------------------------------------
.. datasheet.rst  mazclk transmit clock PLL
.. ---------------------------------------------------------------------------

==========================================
mazclk transmit clock PLL datasheet
==========================================

1. Description
==============

mazclk is an integer-N charge-pump PLL that multiplies a 250 MHz reference to
the 7.0 to 8.0 GHz half-rate clock of a 14 to 16 Gb/s serializer lane. The
ring oscillator runs at the output frequency, and the feedback divider is a
TSPC divide-by-4/5 prescaler with a program counter of 7 and a swallow
counter, so N = 28 + channel for channels 0 to 4. Its pump is current-matched:
both currents mirror from one reference branch, error amplifiers hold the
drains of the main and replica current sources equal, and a unity-gain buffer
holds the idle node at the control voltage.

The controller ``mazclk_ctrl`` calibrates the loop from reset. It selects one
of 16 bands of the ring by a binary search on counts of the divided clock,
trims the pump current of that band so that the loop gain Icp·\|Kvco\|/N holds,
releases the loop and reports lock. The ring is tuned by a PMOS header, so
Kvco is negative and UP (reference leads) enables the pump's sink. The output
buffer couples ring node o1 through 12 fF into a self-biased inverter, which
slices it at its own trip point, and drives the serializer through three
inverters, so the duty cycle does not follow the ring's swing.

For a 4:1 serializer mazclk also delivers four quarter-rate clocks, q0, q90,
q180 and q270, at 3.5 to 4.0 GHz (section 12). qclk makes the complementary
clocks ck and ckb from clk_out, and qdiv divides them by two in a
master-slave pair of pseudo-differential latches. The outputs run while qen
is high, and qen comes from the controller's OUTPUT register, so the mode can
change in lock.

Every figure below is either from the schematic (transistor-level ngspice on
the ASAP7 models, with 0.15 fF of wire on every local net, doubled to 0.30 fF
on the detector and the pump) or from the model
(the linear loop in Python, or the behavioural ngspice loop with the
controller in d_cosim, both fitted at each corner from block runs of the same
run). No layout is drawn, so no figure is extracted.

2. Operating conditions
=======================

The conditions are given in the table below. The three sign-off corners are
tt (typical process, 0.70 V, 25 °C, nominal passives), ss (slow, 0.665 V,
105 °C, resistors and capacitors +20%) and ff (fast, 0.735 V, 0 °C, -20%).

=========================  =========  ==============  =========  ====
Condition                  Minimum    Typical         Maximum    Unit
=========================  =========  ==============  =========  ====
Supply                     0.665      0.70            0.735      V
Junction temperature       0          25              105        °C
Reference                             250                        MHz
Output                     7.0                        8.0        GHz
Serializer load                       INVx8 and 8 fF
Quarter-rate load, each               INVx4 and 4 fF
Passive spread             -20                        +20        %
=========================  =========  ==============  =========  ====

3. Ports
========

The analog top ``mazclk`` (``spice/mazclk.sp``) has the ports below. Control
words are static logic levels from the controller.

=================  =====  ==========================================================
Port               Dir    Function
=================  =====  ==========================================================
ref                in     reference clock, 250 MHz
en                 in     pump bias enable (cpbias)
s2 s1 s0           in     swallow count, N = 28 + s
band3 to band0     in     ring band, a higher code is a lower band
trim4 to trim0     in     pump current, Icp = unit · (12 + code)
force1 force0      in     00 released, 01 vcal_lo, 10 vcal_mid, 11 vcal_hi
qen                in     quarter-rate output enable; low holds q0 to q270
clk_out            out    half-rate clock to the serializer
q0 q90 q180 q270   out    quarter-rate clocks to a 4:1 serializer, 90° apart
fdiv               out    divided clock to the detector and the controller
cal_clk            out    prescaler output divided by 2, fvco·7/(2N)
above              out    c1 above tap_hi at the last falling reference edge (vcmp)
below              out    c1 below tap_lo at the last falling reference edge (vcmp)
vctrl              out    control voltage, for test
vddr               power  ring supply, headers, plate-bias wells and band drivers
vdd vss            power  supply and ground
=================  =====  ==========================================================

The ring pushes 15 to 19 MHz per mV of its supply at the lock points, so vddr
is brought out on a pin of its own and must be fed from a quiet rail. Every
testbench ties it to vdd. The band bits pass two inverters a bit on vddr
inside the vco cell (2 or 4 fins, then 4, 8, 16 and 32 fins from band0 to
band3, rvt) before they reach the band switches and the plate-bias devices,
so the controller's vdd reaches only the first inverters' gates. A step of
that level moves the ring by less than 0.002 MHz/mV at ff on code 15, where
the switch gates on vdd moved it by 0.78 MHz/mV (schematic, scratch decks of
the note vco: band drivers on vddr). The ripple and flat noise that vddr may
carry are given in section 7 (Supply).

The controller ``mazclk_ctrl`` (``rtl/mazclk_ctrl.sv``) has the ports below.
All but the calibration counter and the fdiv counter are clocked by the
reference.

=================  =====  =====  =============================================
Port               Dir    Width  Function
=================  =====  =====  =============================================
clk_ref            in     1      reference clock
rst_n              in     1      asynchronous reset, active low
fdiv               in     1      divided feedback clock
cal_clk            in     1      calibration count clock
reg_write          in     1      register write strobe
reg_address        in     3      register address
reg_wdata          in     8      write data
reg_rdata          out    8      read data at reg_address
bias_en            out    1      to en
band               out    4      to band3 to band0
trim               out    5      to trim4 to trim0
s                  out    3      to s2 to s0, launched on the falling reference edge
force              out    2      to force1 force0
lock               out    1      lock
lol                out    1      loss of lock, held until the next lock
cal_done           out    1      calibration ended, pass or fail
cal_fail           out    1      calibration failed
qen                out    1      to qen, from OUTPUT bit 0
=================  =====  =====  =============================================

4. Registers
============

The register map is given below. Every register is reset asynchronously by
rst_n.

=======  =======  =====  ======  ==========================================================
Address  Name     Bits   Reset   Function
=======  =======  =====  ======  ==========================================================
0        CHANNEL  2:0    2       channel 0 to 4; a write above 4 is ignored
1        CTRL     0      1       enable: calibration runs from reset while set
1        CTRL     1      0       start: a write of 1 restarts calibration (self-clearing)
1        CTRL     2      0       band override: BAND drives the band
1        CTRL     3      0       trim override: TRIM drives the trim code
2        BAND     3:0    8       band override value; reads the band in use
3        TRIM     4:0    16      trim override value; reads the code in use
4        STATUS   3:0    0       read only: cal_fail, cal_done, lol, lock (bit 3 to 0)
5        OUTPUT   0      0       QEN: quarter-rate output enable, drives qen; bits 7:1 read 0
=======  =======  =====  ======  ==========================================================

qen comes straight from a flip-flop of the reference domain, so it never
glitches, and it is low during and after reset. A write of OUTPUT is taken on
the next rising reference edge and changes no other register and no state of
the sequencer, so the output mode can change in lock. The mode bit has a
register of its own because every write of CTRL also rewrites enable and
start.

5. Calibration
==============

Calibration runs from reset, and again on a start write, on loss of lock, on
a channel write during calibration, and on a channel write that takes the
target outside the band's reach. The phases are given below in reference
cycles. A window's count is of cal_clk, which at the target gives 3.5 counts a
reference cycle for every N.

=========================  ============  =====  =======================
Phase                      Cycles        force  Target count
=========================  ============  =====  =======================
bias settling              32            10
band search, five windows  5 × (8 + 32)  10     112
trim window at vcal_lo     8 + 128       01     448 inside the reach
trim window at vcal_hi     8 + 128       11     448 inside the reach
settling at vcal_mid       8             10
release                    512 in all    00
lock                       4 × 32 after  00     equal ref and fdiv counts
=========================  ============  =====  =======================

Band search sets bit 3 to bit 0 from code 8 and keeps a bit while the count
reaches 112, then counts the neighbouring code and keeps the code whose count
lies nearer the target. Trim sets code = clamp(round(1045/Δ) − 12, 0, 31), where
Δ is the count at vcal_lo less the count at vcal_hi, which holds Icp·\|Kvco\|/N
at 250 µA × 3.5 GHz/V / 30, that is 33.3 units of the pump's 7.5 µA design
unit. The two counts are extended outward by a third of
their difference, an estimate of the counts at 0.20 and 0.45 V, and cal_fail
is set when 448 lies outside them or the code leaves 0 to 31. Loss of lock is
asserted when the running difference of reference and fdiv cycles since lock
reaches ±2.

A channel write is taken by the swallow counter at the next program-counter
reload. After calibration the calibration's own counts are scaled by
Ncal/Nnew, where Ncal is the divide ratio they were counted at, the trim code
is derived again from the scaled difference, and calibration restarts only
when the target leaves the band's reach. The calibration's counts are kept,
so a sequence of writes sets the code that one write would. A write during calibration
restarts it.

The release falls 512 reference cycles (2.05 µs) after bias_en rises.

6. Results
==========

Every figure below is from one CI run of ``signoff run signoff/mazclk.toml``
(``bash .ci/run`` on a fresh clone of commit 6c555ce, on the loop core scaled
in impedance by five, with the band bits buffered on vddr). Schematic figures
are transistor-level ngspice with no layout. Model figures are the pm and
noise benches' linear loop or the model and logic benches' behavioural loop,
fitted at each corner from block runs on the schematic in the same bench. The
table gives each row with its limit. Every row was met; the rows of the
temperature tracking were not built then and stand in ``signoff/pending`` (the
window comparators are in the top since, section 13), so the
run ended ``SIGNOFF OPEN`` and is not signed off. The logic bench's 0
failures carry one listed miss, a check of its loss-of-lock case that fails
on the present fit and is listed in ``signoff/pending``
(``doc/notes/logic-case5-large-step.md``).

==============================================  ==========  ==========  ========  ========  ===========  =========
Row                                             Limit       tt          ss        ff        Bench        Kind
==============================================  ==========  ==========  ========  ========  ===========  =========
Highest band, code 0 at 0.20 V (GHz)            ≥ 8.0       12.39       9.11      15.26     vco          schematic
Lowest band, code 15 at 0.45 V (GHz)            ≤ 7.0       4.22        2.63      6.54      vco          schematic
Least band overlap                              ≥ 0.333     0.590       0.508     0.634     vco          schematic
Pump mismatch, code 21, 0.20 to 0.45 V (%)      ≤ 2         0.21        0.48      0.20      cp           schematic
Pump mismatch, code 21, 30 seeds (%)            ≤ 4         1.56                            cp_mismatch  schematic
Lock error, last 25 cycles (ps)                 ≤ 10        3.66        3.46      5.01      loop         schematic
Static phase error (ps)                         ≤ 5         2.56        2.16      2.96      loop         schematic
Reference spur (dBc)                            ≤ -35       -66.8       -67.3     -61.8     loop         schematic
Power, quarter-rate output on (mW)              ≤ 20 (tt)   5.76        3.68      8.53      loop         schematic
Model agreement, worse model (%)                ≤ 20        11.0        9.2       6.7       loop         model
Phase margin, every reach (deg)                 ≥ 55        63.7        61.1      56.9      pm           model
Relock, worst write in a band (ns)              ≤ 1000      497         757       449       model        model
Cold lock, stretch (us)                         ≤ 3         2.50        2.77      2.28      model        model
Duty cycle, stretch (%)                         48 to 52    49.9        49.6      49.9      outbuf       schematic
Jitter, 10 kHz to 100 MHz (ps)                  ≤ 5 (ss)    0.76        0.81      0.64      noise        model
Jitter, worst lock point (ps)                   ≤ 1.0       0.85        0.91      0.75      noise        model
Quadrature error, 7.0, 8.0 GHz (ps)             ≤ 2.0       0.17        0.32      0.30      qdiv         schematic
Quadrature duty error (%)                       ≤ 2.0       0.60        0.36      0.68      qdiv         schematic
Quadrature error, 30 seeds (ps)                 ≤ 4.0       2.43                            qdiv_mism.   schematic
==============================================  ==========  ==========  ========  ========  ===========  =========

The phase margin is the least over every band that cold calibration picks,
at every channel that a write can bring onto it, with the code that the trim
law gives on the calibration's counts scaled to the new divide ratio (13, 10
and 17 points at tt, ss and ff). The least is at band 7 channel 4, band 1
channel 3 and band 15 channel 3.

Relock is judged at the worst one-channel write in a band. The model bench
runs every write between two channels that share a band, both ways, from
every lock point that a calibration or a write can set (20, 14 and 26 writes
at tt, ss and ff) on the pulse-by-pulse loop, and the worst again on the
behavioural loop with the controller, from reset through the calibration that
sets it (``doc/notes/model-relock-every-pair.md``). The worst writes are
given below (CI run of commit 6c555ce, model on schematic block runs).

======  =========================  ===========  ==========  ===========  =============  ==============
Corner  Write                      Calibrated   Trim codes  vctrl (V)    Relock (ns)    Pulse by pulse
                                   on channel                            behavioural    (ns)
======  =========================  ===========  ==========  ===========  =============  ==============
tt      band 8, channel 1 to 0     0            7 to 7      0.286-0.331  497            497
ss      band 3, channel 2 to 1     1            13 to 13    0.189-0.263  757            757
ff      band 15, channel 2 to 3    1            8 to 8      0.295-0.228  449            453
======  =========================  ===========  ==========  ===========  =============  ==============

The pump's mismatch row holds 0.20 to 0.45 V of vout. The lock vctrl over
every point in reach spans 0.201 to 0.420 V at tt, 0.189 to 0.393 V at ss and
0.228 to 0.465 V at ff (noise bench, the ring readings at the lowest and
highest point), so the lowest point at ss and the highest at ff lie outside
the window. The cp bench also sweeps 0.15 to 0.50 V, with the figures below
(same run, schematic). Both pump benches drive code 21 only, the pump's
nominal 33 units, which the rows take as the pump before trim.

====================================  ========  ========  ========
Pump mismatch, code 21 (%)            tt        ss        ff
====================================  ========  ========  ========
0.20 to 0.45 V (the row)              0.21      0.48      0.20
0.15 to 0.50 V, worst                 0.36      2.03      0.23
at 0.15 V                             0.36      2.03      0.23
at 0.17 V                             0.18      1.01      0.13
at 0.19 V                             0.16      0.59      0.14
at 0.50 V                             0.02      1.41      0.06
====================================  ========  ========  ========

At the lowest lock point of ss (0.189 V) the mismatch is about 0.6% and at
the highest of ff (0.465 V) within the 0.23% of the wide sweep, so every lock
point in reach is inside 2%.

The paragraphs and tables after this one
that give the detector's gains and the model's
agreement in detail are from the CI run of commit 451bc2f, before the core
was scaled, and were not made again.

Model agreement is met at every corner. The pulse-by-pulse linear loop, on
the detector's measured charge curve, differs from the transistor loop by
7.7, 8.9 and 4.4%, and the behavioural loop, on the constant pump current
that stands in for that curve, by 8.6, 10.2 and 5.2%. Until commit 13d4877 the
behavioural filter kept the tt value of R1 at every corner, because ngspice
drops the first parameter of an OSDI model card written in parentheses, and
the behavioural loop missed at ss and ff (21.3 and 14.0%). The cards are now
written one parameter a line (``doc/notes/osdi-model-card.md``), which also
moved the model bench's relock at ss from 601 to 741 ns and at ff from 389
to 293 ns.

The detector and pump were measured in one deck at offsets of -40 to +40 ps,
with the output free on the real lpf and the vco input capacitance, and with
it held by an ideal source (loop bench, schematic). The held output reads
about a fifth more charge, because in the loop the switch-side node of the on
current source follows the output and keeps part of each pulse
(``doc/notes/cp-switch-node-charge.md``). Every model takes the slope into
the filter. The least-squares slope into the filter was 0.809, 0.828 and
0.780 of the held one at tt, ss and ff.

The loop runs at the point that calibration sets, given below for channel 2
(7.5 GHz). Crossover and phase margin are the linear model's at that point on
the slope into the filter. The offset is the settled ring's at the preset,
read in the loop with the detector left out and the pump idle.

======  ====  ====  ===========  ============  ==========  ==========  =======
Corner  Band  Trim  Preset (V)   Kvco (GHz/V)  Offset      Crossover   Margin
                                               (ppm)       (MHz)       (deg)
======  ====  ====  ===========  ============  ==========  ==========  =======
tt      7     7     0.3045       -5.54         -175        6.44        65.2
ss      2     15    0.3189       -4.78         75          7.54        62.9
ff      14    7     0.3416       -6.04         -199        7.26        62.9
======  ====  ====  ===========  ============  ==========  ==========  =======

The controller bench (logic, model on the recorded typical fit) passed all its
checks: every channel from cold, a reference of 100 and 450 MHz flagged as
failed, a write during calibration, writes after lock inside and outside the
band's reach, loss of lock at the pump's clamp (vctrl at 0.039 V, lol 83
reference cycles after the step), trim at 3.1 and 6 GHz/V with N of 28 and 32
(loop gain 7.3 to 16.3% above nominal), and a target between bands and in the
upper half of code 0. The Icarus reset test found no unknown output.

The controller goes through the kit's stock OpenROAD flow (``flow/ctrl.mk``,
``flow/mazclk_ctrl.sdc``, ``flow/ctrl_flow.tcl``, run by the flow bench) with
clk_ref at 250 MHz, cal_clk at 1.89 GHz and fdiv at 540 MHz, the rates of the
fastest ring (15.12 GHz at ff) over 8 and over 28, and its crossings
constrained as the handshakes make them (``doc/notes/ctrl-flow.md``). The
routed layout is timed at each of the flow's corners alone with a 5% derate.
The table gives its figures (flow bench in the CI run of commit 6c555ce,
controller layout with the stock flow's extraction).

==================================  =============  ==========
Figure                              Limit          Value
==================================  =============  ==========
Routing violations                  0              0
Worst slack, slow corner (ps)       ≥ 0            51.4
Worst slack, fast corner (ps)       ≥ 0            23.1
Standard-cell area (µm²)                           460
Cells                                              4251
==================================  =============  ==========

A channel write in lock is taken whole. The divider write bench
(``make design BENCH=divider_write``, schematic) made 40 writes at eight
phases of the divided period, with the bits within 4 ps and skewed by 50 ps,
and read 0 bad periods of 42 at tt, ss and ff
(``doc/notes/divider-channel-write.md``). A write that reaches the swallow
counter within 60 ps before its reload can be taken partially, which the
falling-edge launch keeps away in lock. Before lock or during a relock it
costs at most one divided period of 28 to 32, up to 4 ring periods off.

The power in lock is given below. The analog blocks' figure is the loop
bench's (schematic). The controller's is the flow's power report at its slow
corner, every clock at its constrained rate and the flow's default activity,
so it is an upper estimate for the rates in lock.

==========================  ==========  ========  ========
Power (mW)                  tt          ss        ff
==========================  ==========  ========  ========
Analog, quarter-rate on     5.76        3.68      8.53
Analog, quarter-rate off    5.66        3.60      8.42
Controller (flow, slow)                 0.31
==========================  ==========  ========  ========

The analog figures are the loop bench's in lock (CI run of commit 6c555ce,
schematic), with the quarter-rate output running (power_mw) and before qen
rises (power_half_mw). The ring's rail vddr carries 6.4 to 6.5 mA at tt,
4.1 to 4.2 at ss and 9.8 to 9.9 at ff (vco bench of the same run, every band
at 0.325 V).

The filter's C1 is 73 pF. At a MOS capacitance density of 10 fF/µm², a
planning figure for a thin-oxide MOS capacitor taken here, not a figure of
the kit (ASAP7 has no capacitor device), it takes about 7300 µm²; C2 and C3
add about 190 µm², and the pump's compensation capacitors (10, 10 and 5 pF)
about 2500 µm².

7. Noise
========

The jitter is a model estimate from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in
a transient. The noise bench measures the ring's impulse sensitivity with
charge kicks in pairs of opposite sign at one phase of the cycle (2.5 fC on
the 720-fin stages, scaled with the nodes): 15 pairs on o1 through the cycle
and 10 on vring through a third of it, which repeats three times a cycle.
o2 and o3 are o1's curve shifted by two thirds and one third of a cycle,
checked by one pair on each, which must agree within 5% of the peak. The
bench takes every ring device's drain noise from ``.noise`` at 60 bias
points of the cycle, and the pump and bias noise from ``.noise`` in and out
of the reset pulse. R1 and R3 add 4kTR, and the reference buffer and divider
are a stated estimate of 0.3 ps rms on each reference edge. Every source goes
through the linear loop at the measured Kvco and detector gain, and the
output is integrated from 10 kHz to 100 MHz. The method is in
``doc/notes/noise-budget.md``, the kick pairs in
``doc/notes/noise-isf-sign-pairs.md`` and ``doc/notes/noise-isf-next-kick.md``,
and the cut from 240 kicks a reading in ``doc/notes/noise-bench-cpu.md``.

The ring is read at three lock points of each corner: that of channel 2,
which the row jitter keeps, and the lowest and highest lock vctrl over every
point that calibration or a channel write can set (the pm bench's points).
jitter_worst_ps is the largest total over those points, each with its own
Kvco, divide ratio, trim code and pump spectra, and the noisier of the two
extreme ring readings, so the ring term there is an upper bound.

The loop core is scaled in impedance by five for the row jitter_low
(``doc/notes/loop-core-scaling.md``). The budget by source is given below
(model on schematic block runs), before the scaling (CI run of commit
13d4877 at ss, ``signoff sim signoff/mazclk.toml noise --corner tt,ff`` on
the same commit) and after it (CI run of commit 1b7cbd5, with the band
drivers on vddr and the ring readings of 54 kicks).

=============================================  ========  ========  ========  ========  ========  ========
Source (ps rms, 10 kHz to 100 MHz)             tt        ss        ff        tt        ss        ff
                                               before    before    before    after     after     after
=============================================  ========  ========  ========  ========  ========  ========
Ring devices                                   1.23      1.31      0.97      0.56      0.60      0.45
Pump and bias                                  0.37      0.38      0.32      0.18      0.19      0.15
R1                                             0.74      0.72      0.66      0.34      0.35      0.30
R3                                             1.02      1.03      0.90      0.34      0.35      0.29
Reference buffer and divider (estimate)        0.10      0.11      0.11      0.10      0.10      0.11
Total, channel 2                               1.80      1.85      1.52      0.76      0.81      0.64
Free-running ring at 1 MHz (dBc/Hz)            -82.0     -81.3     -83.5     -88.9     -88.1     -90.4
Flicker corner of the ring (MHz)               0.25      0.20      0.23      0.25      0.20      0.23
=============================================  ========  ========  ========  ========  ========  ========

The worst lock point and its terms are below (same run). At every corner it
lies at the corner's lowest lock vctrl, where the ring is read noisiest, and
the ring term there is an upper bound, since every point takes the noisier of
the two extreme readings. The row jitter_low holds it to 1.0 ps.

=============================================  ========  ========  ========
Worst lock point (ps rms)                      tt        ss        ff
=============================================  ========  ========  ========
jitter_worst_ps (limit 1.0)                    0.85      0.91      0.75
  band                                         7         3         15
  channel                                      4         2         3
  trim code                                    8         14        8
  lock vctrl (V)                               0.201     0.189     0.228
  ring devices (upper bound)                   0.76      0.81      0.68
  pump and bias                                0.14      0.16      0.11
  R1                                           0.25      0.26      0.21
  R3                                           0.24      0.26      0.20
  reference and divider                        0.08      0.08      0.08
points judged                                  13        10        17
=============================================  ========  ========  ========

Supply
------

The ring has no supply regulation, so supply noise enters its frequency
directly (review findings L4 and S1), and the budgets above hold no supply
term. The ring's supply vddr is brought out on a pin of its own and must be
fed from a quiet rail. The band bits are buffered inside the vco on vddr, so
vdd reaches the ring only through its loads. Every other block hangs on vdd.

Each supply figure below is the ripple or flat noise whose own jitter is
0.5 ps rms. It adds to the loop's own jitter J in root sum square, so one
such term gives √(J² + 0.5²), which the table states. Every figure is read at
the channel-2 lock point and at the corner's worst lock point (that of
jitter_worst_ps), from short static decks and ``.ac`` runs of each block's
own netlist at the point, taken through the linear loop (noise bench, CI run
of commit 014950d, model on schematic block runs). The decks and the
reading are in ``doc/notes/supply-vdd-figures.md``. The ripple is given at
250 MHz and as the least sinusoid in the band with its frequency, and the
flat noise over 10 kHz to 100 MHz. The table gives the lock points and vddr.

=========================================  ===========  ===========  ===========  ===========  ===========  ===========
vddr                                       tt ch 2      tt worst     ss ch 2      ss worst     ff ch 2      ff worst
=========================================  ===========  ===========  ===========  ===========  ===========  ===========
Lock point: band, channel                  7, 2         7, 4         2, 2         3, 2         14, 2        15, 3
Lock vctrl (V)                             0.312        0.201        0.336        0.189        0.346        0.228
Loop's own jitter J (ps rms)               0.763        0.849        0.812        0.910        0.643        0.750
J and one supply term (ps rms)             0.912        0.985        0.953        1.04         0.815        0.901
Pushing (MHz/mV)                           18.6         17.3         17.4         15.7         17.5         15.0
Ripple at 250 MHz (mV)                     0.449        0.515        0.479        0.533        0.479        0.577
Least in band (µV)                         10.6         7.27         13.3         8.34         12.1         7.64
  at (MHz)                                 3.30         2.36         3.53         2.16         4.13         2.79
Flat noise (nV/√Hz)                        2.24         2.06         2.47         2.19         2.51         2.28
Ring rail current, every band (mA)         6.4-6.5                   4.1-4.2                   9.8-9.9
=========================================  ===========  ===========  ===========  ===========  ===========  ===========

The worst point allows less than channel 2 on vddr, because the loop's
peaking sits lower there (2.2 to 2.8 MHz against 3.3 to 4.1 MHz), where a
frequency error turns into more phase. The ring's rail current is the vco
bench's, over every band at 0.325 V (CI run of commit 6c555ce, schematic).

The vdd paths are given below at the same points, each alone. vdd into the
ring (the band drivers' inputs, the cell's vdd pin and its loads, with vddr
held) pushes -0.008 to -0.013 MHz/mV, so it allows more than 0.6 V at
250 MHz and 10 mV or more in band, and is left out of the table.

=========================================  ===========  ===========  ===========  ===========  ===========  ===========
vdd, each path alone                       tt ch 2      tt worst     ss ch 2      ss worst     ff ch 2      ff worst
=========================================  ===========  ===========  ===========  ===========  ===========  ===========
Pump and bias: at 250 MHz (mV)             0.917        1.05         0.962        1.05         1.16         1.20
Pump and bias: least in band (mV)          27.1         41.3         20.4         29.2         34.5         60.4
  at (MHz)                                 42.1         45.9         26.5         26.2         67.0         74.1
Pump and bias: flat noise (µV/√Hz)         2.25         3.50         1.92         2.79         2.70         4.95
Ladder: at 250 MHz (mV)                    36.1         35.3         96.7         92.2         20.4         18.7
Ladder: least in band (mV)                 71.5         120          35.3         37.3         144          278
Ladder: flat noise (µV/√Hz)                8.93         14.3         5.57         6.82         14.4         26.0
Dividers: edge delay (ps/mV)               -0.190       -0.188       -0.283       -0.287       -0.117       -0.110
Dividers: least in band (mV)               3.22         3.05         2.26         2.12         4.97         4.77
  at (MHz)                                 2.33         1.79         2.24         1.53         3.10         2.29
Dividers: flat noise (µV/√Hz)              0.715        0.907        0.452        0.590        1.07         1.47
Detector: edge delay (ps/mV)               -0.0082      -0.0082      -0.0121      -0.0121      -0.0054      -0.0054
Detector: least in band (mV)               74.5         70.0         52.9         50.3         108          97.3
Reference buffer: edge delay (ps/mV)       -0.042       -0.042       -0.064       -0.064       -0.027       -0.027
Reference buffer: least in band (mV)       14.5         13.7         10.1         9.59         21.8         19.7
Output buffer: edge delay (ps/mV)          -0.057       -0.060       -0.071       -0.070       -0.045       -0.049
Output buffer: any frequency (mV)          12.4         11.9         9.96         10.1         15.6         14.4
qclk: any frequency (mV)                   29.1         29.3         21.1         21.1         38.7         38.7
qdiv: any frequency (mV)                   15.6         15.5         10.0         10.1         23.8         23.6
Every path at once: least in band (mV)     1.54         1.42         1.15         1.07         2.28         1.99
Every path at once: at 250 MHz (mV)        0.591        0.634        0.538        0.554        0.768        0.772
Every path at once: flat noise (µV/√Hz)    0.216        0.242        0.154        0.178        0.299        0.337
=========================================  ===========  ===========  ===========  ===========  ===========  ===========

The dividers, the detector and the reference buffer reach the output through
the loop's low pass, so their least in-band figure is also their figure at
250 MHz, where the detector's sampling folds a sinusoid into the band. The
output buffer, qclk and qdiv are past the loop and have one figure at every
frequency; on the quarter-rate outputs their delays add. The reference
buffer is two kit INVx2_ASAP7_75t_R on vdd, which every bench puts in front
of the detector and which stand for the integrator's buffer, since the IP has
none. All paths share vdd, so the last rows sum every path's sensitivity in
magnitude, which bounds them falling in phase at one frequency: 1.1 to
2.3 mV in band and 0.54 to 0.77 mV at 250 MHz, set near 250 MHz by the pump's
reset pulse, which takes the supply's current into the filter. Ripple that is
itself a harmonic of the reference is folded to a static phase offset and
adds no jitter. The pump's figure takes the pulse's current into nodes held
at the lock vctrl, which carry more current than the filter (1.27 times for
the detector's charge at tt), so it errs on the safe side. The
controller's outputs are static in lock: its band bits reach the ring
through the drivers on vddr, and its trim bits move with vdd in the pump's
figure.

8. Wire loads and margins
=========================

No analog layout is drawn on ASAP7, so the detector and the pump carry twice
the estimated wire load (0.30 fF on every local net) in the signed-off state,
and every row above is from that state. The table gives the figures before
(0.15 fF, the CI run of commit d61ee24) and after (commit e615b01, the same
benches, and the pulse bench with ``make design BENCH=cp_pulse``), all
schematic, with the margin after to each limit. The pulse bench's figure is
the pump's net charge per reference cycle with aligned inputs, as phase at
the pump current, held against the 5 ps of static phase error. The pump's
mismatch figures are at 33 units, which is code 21 of the present trim base
and was code 17 of the 16-unit base that these runs were made on.

=========================================  ======  ========  =======  ===========
Figure (limit)                             Corner  Before    After    Margin
=========================================  ======  ========  =======  ===========
Static phase error (≤ 5 ps)                tt      2.41      1.96     3.04 ps
\                                          ss      1.61      0.68     4.32 ps
\                                          ff      2.34      1.87     3.13 ps
Pump mismatch, 33 units, DC (≤ 2%)         tt      0.22      0.22     1.78 pt
\                                          ss      0.93      0.93     1.07 pt
\                                          ff      0.21      0.21     1.79 pt
Pump mismatch, 33 units, 30 seeds (≤ 4%)   tt      3.31      3.31     0.69 pt
Pump charge as phase, pulse (ps)           tt      -0.64     -0.34    4.66 ps
\                                          ss      1.37      2.14     2.86 ps
\                                          ff      -1.53     -1.41    3.59 ps
Reference spur (≤ -35 dBc)                 tt      -70.3     -70.7    35.7 dB
\                                          ss      -71.1     -71.5    36.5 dB
\                                          ff      -63.3     -63.6    28.6 dB
=========================================  ======  ========  =======  ===========

Lock held at every corner with the same band, trim and preset. The DC
mismatch cannot move, because the wire capacitance carries no current with
the switches held. Static phase error fell at every corner. The mends of
section 9 came after this comparison, and the rows of section 6 are from the
signed-off state with them. On the 12-unit trim base the pulse bench reads
-0.33, 2.08 and -1.39 ps at tt, ss and ff for the same 24 units (code 12,
``signoff sim bench/design.toml cp_pulse`` on commit 2b27313).

9. Crossings
============

The shortest bench of each block runs outside CI at the crossings that the
ranges allow besides the three corners: ss at 0 °C (ss_cold), ff at 105 °C
and 0.665 V (ff_hot_low), and the passives against the transistors, ss with
-20% (ss_passive_low) and ff with +20% (ff_passive_high). The last run is
``make crossings`` on the vco cell with its band drivers on vddr (netlists of
commit e370ecd, benches of commit b0a4bd8, ``doc/notes/range-crossings.md``
section 7). Figures are schematic except the phase margin (model on
schematic block runs). The table gives each figure at each crossing.

===================================================  ========  =========  ==========  ==========  ==========
Figure (limit)                                       Bench     ss_cold    ff_hot_low  ss_pas_low  ff_pas_hi
===================================================  ========  =========  ==========  ==========  ==========
Highest band (≥ 8.0 GHz)                             vco       10.51      11.82       9.10        15.28
Lowest band (≤ 7.0 GHz)                              vco       2.80       5.07        3.38        5.25
Least band overlap (≥ 0.333)                         vco       0.613      0.585       0.522       0.622
Least fine range (%, no row, plan 12)                vco       16.51      11.98       12.51       12.70
Pump mismatch, code 21, 0.20 to 0.45 V (≤ 2%)        cp        0.21       0.46        1.13        0.20
Pump mismatch, code 21, 0.15 to 0.50 V (%, no row)   cp        0.32       1.94        5.57        0.20
Duty cycle, stretch (48 to 52%)                      outbuf    49.92      49.76       49.69       49.97
Reset overlap (ps, no row)                           pfd       65.0       47.0        69.7        37.5
Divide ratios 28 to 32 (no row)                      divider   exact      exact       exact       exact
Prescaler top frequency (GHz, no row)                divider   12         18          12          ≥ 20
Least phase margin (≥ 55 deg)                        pm        62.9       57.5        60.4        61.9
Trim passes on every channel                         pm        yes        yes         yes         yes
===================================================  ========  =========  ==========  ==========  ==========

Every row is met at every crossing. The prescaler's top frequency is above
1.15 times the highest ring frequency that band search visits at each
crossing (9.35 to 10.56 GHz). The least fine range at ff_hot_low lies 0.02
points below the band plan's 12%, as it did before the band drivers (11.99%);
it has no row. The pump's mismatch over the wider sweep reaches 5.57% at
ss_passive_low at 0.50 V and 4.84% at 0.15 V, outside the row's window. The
cp bench drives code 21 only. At ss_passive_low the highest trim codes
exceed 2% at 0.20 V, inside the row's window (a DC run of pump and bias at
other codes, made outside the benches and not kept).

The crossings bit four times when they were first run, and each mend is a
row of ``signoff/crossings.toml``, run in CI. The pump missed its mismatch
row at ss_passive_low at 0.20 V, mended by halving the replica's regulating
device (N63, 96 to 48 fins). At ff_passive_high the bias start-up stayed half
on and raised Iref by 16%, so the least margin fell to 54.1°; the start-up's
sense device now has eight fins (``doc/notes/cp-bias-start-up-release.md``).
At ss_cold the trim law asked for 15 units on channel 0, below the pump's
former base of 16; the base is now 12 units (``doc/notes/trim-base-cold.md``).
The duty cycle missed at ss_cold and ff_passive_high because the first stage
sliced the ring at a fixed level; o1 is now AC-coupled into a self-biased
first stage (``doc/notes/outbuf-duty-crossings.md``).

10. Sweeps
===========

Every channel and every band are swept outside CI (``make sweep-channels``,
``make sweep-bands``, results in ``doc/sweeps/channels.md`` and
``doc/sweeps/bands.md``, model on schematic block runs). Both ran on the
detector's gain into the real filter: the channel sweep on the sources of
commit 82e6e55, with the behavioural filter's R1 mended, and the band sweep
on those of commit 13d4877. The table gives the
worst figures at each corner. No channel raised cal_fail, and no band whose
trim code clamps carries a channel.

======  ==================  =====================  ==================  ===========================
Corner  Slowest cold lock   Least margin,          Least margin,       Bands whose trim clamps
        (µs)                channels (deg)         bands (deg)
======  ==================  =====================  ==================  ===========================
tt      2.57 (ch 1)         63.8 (ch 3)            64.6 (band 2)       none
ss      2.76 (ch 4)         61.9 (ch 4)            62.4 (band 1)       11 to 15, at code 31
ff      2.39 (ch 4)         62.9 (ch 1)            62.8 (band 6)       none
======  ==================  =====================  ==================  ===========================

Both sweeps ran before the output buffer's slicer was enlarged (section 12),
which moved the ring by 0.05% at tt, and were not run again.

The channel sweep takes the band and trim code that the controller chose on
the behavioural loop, which differ from the prediction on 3 of 15
channel-corners (channels 1 and 2 at ss, channel 3 at ff), while the pm bench
takes the predicted ones (``doc/notes/sweeps.md``).

11. Plots
=========

The plots are from the CI run of commit 6c555ce: the lock plot from its loop
bench at tt, the cold lock plot from its model bench at tt, the phase noise
plot from its noise bench at ss, and the tuning curves drawn by
``model/plot_tuning.py`` (the second step of ``make plots``) from its vco
bench at tt (schematic).

==============================  ==================================================
File                            Content
==============================  ==================================================
doc/plots/vco_tuning.png        every band from 0.20 to 0.45 V, tt, schematic
doc/plots/lock_tt.png           transistor loop after a 40 ps step at tt, both models, qen step
doc/plots/cold_lock_tt.png      cold lock of channel 2 at tt, behavioural model
doc/plots/phase_noise_ss.png    phase noise by source at ss, noise bench, model
==============================  ==================================================

12. Quarter-rate output
=======================

qclk makes ck from clk_out through two inverters and ckb through a pass gate
and one inverter, the pass gate sized to the first inverter's delay, and weak
cross-coupled inverters between the two paths pull their crossings together.
It is never gated, so the enable adds nothing to the high time of ck. qdiv holds two identical latches, the master
open while ck is high and the slave open while ckb is high, with the slave's
outputs fed back crossed to the master. Each latch drives its true and its
complement node from a clocked stage of its own, with 1-fin keepers between
them, and takes both data inputs, so each of the four nodes drives one latch
input, one keeper and one output buffer. The master's nodes give q0 and q180
and the slave's give q90 and q270. Each phase drives one INVx4 and 4 fF
through two inverters.

The modes are given in the table below.

=====  ==========================================  =================================
qen    Outputs                                     Supply of qclk and qdiv, tt
=====  ==========================================  =================================
0      q0 and q90 low, q180 and q270 high, static  18 to 19 µW
1      four phases at fout/2, 90° apart            0.11 to 0.12 mW
=====  ==========================================  =================================

While qen is low, header and footer devices cut each latch's clocked stages
from the supply and matched reset devices hold every node, and only qclk
toggles. The phase order q0, q90, q180, q270 is fixed by the divider's
feedback. Which
edge comes first after qen rises is not defined, and the serializer's own
reset handles it.

A spacing of adjacent phases is the high or the low time of clk_out plus the
difference of the two paths from clk_out to the falling edges of ck and ckb
that open the latches. The table gives the budget of the 2.0 ps row at every
corner and the figures of the qdiv bench against each term.

==============================================  ======  ======  ======  ======
Term (ps)                                       Budget  tt      ss      ff
==============================================  ======  ======  ======  ======
Half-rate high time less T/2                    0.4     -0.32   -0.58   -0.11
ck rising to ckb rising less clk_out high       0.4     0.20    -0.09   0.27
q0-to-q90 spacing less the half-rate term       0.8     0.30    0.32    0.25
True/complement skew of each latch              0.4     -0.61   -0.30   -0.77
Quadrature error (row, 2.0 ps)                  1.6     0.15    0.28    0.33
==============================================  ======  ======  ======  ======

Each figure is the larger of the two frequencies. The third line holds the
qclk path difference and the latch delay difference together, which the
bench does not separate, against their two terms. The half-rate term exceeds
its share at ss, where the buffer's duty cycle is 49.7%, and the skew exceeds
its share at tt and ff. The skew lies between a rising and a falling node,
and every spacing runs from one rising edge to the next, so the skew moves
the duty cycles more than the spacings (doc/notes/qdiv-sizing.md). The
quadrature error stays within 0.33 ps.

The table gives the qdiv bench's figures at the band and vctrl of each corner
that give 7.0 and 8.0 GHz (the CI run of commit 451bc2f, schematic).

======  ======  ====  =========  =======  ===========  ==========  ==============  ==========
Corner  Target  Band  vctrl (V)  f (GHz)  Phase error  Duty error  Skew, master    Power of
        (GHz)                             (ps)         (%)         and slave (ps)  qclk, qdiv
                                                                                   (mW)
======  ======  ====  =========  =======  ===========  ==========  ==============  ==========
tt      7.0     7     0.3814     7.009    0.09         0.52        -0.60, -0.61    0.109
tt      8.0     5     0.3835     8.013    0.15         0.60        -0.61, -0.61    0.124
ss      7.0     2     0.4124     7.004    0.28         0.31        -0.29, -0.05    0.097
ss      8.0     1     0.3290     8.006    0.09         0.36        -0.30, -0.07    0.110
ff      7.0     15    0.3783     7.010    0.18         0.60        -0.68, -0.77    0.128
ff      8.0     12    0.3623     8.011    0.33         0.68        -0.68, -0.77    0.146
======  ======  ====  =========  =======  ===========  ==========  ==============  ==========

With qen low, qclk and the held latches draw 18.0 and 19.4 µW at tt at 7.0
and 8.0 GHz, 16.5 to 23.2 µW over the corners.

The mismatch row is budgeted as a nominal error at tt of at most 1.0 ps plus
2.3 σ, so the σ of a spacing must stay under 1.2 ps. The output buffer's
slicer alone gave 1.12 ps σ of the half-rate high time over 30 seeds as first
built, so it was enlarged (doc/notes/qdiv-mismatch-budget.md). The
qdiv_mismatch bench runs 30 seeds at 8.0 GHz and tt with 20 mV over the root
of the fin count on every device of outbuf, qclk and qdiv (the CI run of
commit 451bc2f, schematic). The table gives its figures.

==========================================  ==========
Figure                                      tt
==========================================  ==========
Worst quadrature error, 30 seeds (≤ 4.0)    2.47 ps (seed 26)
Nominal quadrature error                    0.15 ps
σ of the q0-to-q90 spacing                  0.87 ps
σ of the half-rate high time (outbuf)       0.45 ps
Worst duty error                            1.47%
==========================================  ==========

The loop bench raises qen 22 reference cycles before the end of its lock run
at every corner, inside the window of its lock, static phase error and power
rows. Lock held through the step at every corner, and the power row is read
with the quarter-rate output running (the CI run of commit 451bc2f, schematic).
The analog blocks draw 1.34, 0.91 and 1.93 mW at tt, ss and ff over the
reference cycles before the step, and 1.44, 0.99 and 2.05 mW after it.

13. Temperature tracking
========================

A slow second tuning path is to keep vctrl near vcal_mid as the die heats or
cools after calibration. The window comparators are in the top. The tracking
DAC was built in the vco and measured, then withdrawn, and the controller's
tracking is not built, so the tracking rows stand in ``signoff/pending``.
Without tracking, a calibration at one end of the temperature range does not
hold lock at the other on every channel, and loss of lock then starts a new
calibration.

The comparators (``vcmp``) compare c1 with two taps of the cpbias ladder at
vcal_mid ± 20 mV (tap_hi, tap_lo), each decoupled by 1.25 pF. Each is a
StrongARM latch with PMOS inputs that decides while ref is low, after the
falling reference edge and away from the pump's pulse, and is reset while ref
is high; an output latch is open during the decision and holds while ref is
high. ``above`` is asserted when c1 is above tap_hi and ``below`` when it is
below tap_lo, valid for the controller to sample on the next rising edge.

The track_mismatch bench runs 30 fixed seeds at tt with 20 mV over the root
of the fin count on every transistor of vcmp and cpbias (CI run of commit
23066f7, schematic). The trip
point is c1 less its tap when the output changes on a ramp of 1 mV a
reference cycle through the filter. The table gives its figures.

==========================================  ==========
Figure                                      tt
==========================================  ==========
Trip point without offsets, tap_lo, tap_hi  1.33, 1.23 mV
σ of the trip point, tap_lo, tap_hi         2.17, 1.16 mV
Largest trip point, tap_lo, tap_hi          5.53, 3.18 mV
Kick, taps, vcal_mid, c1 (peak to peak)     4.12, 3.91, 0.13 mV
==========================================  ==========

The DAC as built was 11 bits of header slices (seven segments of 256 units
above eight binary bits, one fixed fin and one vctrl fin a unit) beside a base
header of 0.55 to 0.58 of the former one. It met both range rows at every
corner, stepped 0.091 to 0.097% at code 0 against the 0.04% row, stepped back
at a carry in 19 of 30 seeds, and raised the lock deck's CPU by 12.2%. It was
withdrawn because the wider fine range that it gave at ff let a write from
channel 0 to channel 4 on band 15 stay in reach at 0.18 V, where the phase
margin was 51.9° against 55°. These DAC figures are schematic runs of
``signoff sim`` (track, track_mismatch and pm) on the DAC builds of commit
67acb5e and after it; its sizing, figures and attempts are in
``doc/notes/track-dac-sizing.md``.
