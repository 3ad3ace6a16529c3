# typed at tt from the first loop's schematic figures, not measured; regenerate with make fit
# ----------------------------------------------------------------------------
# fit_tt.tcl  behavioural loop parameters at tt for the logic bench
# ----------------------------------------------------------------------------

# Band 7 through the three typed points (lock at 0.288 V, vcal_lo and
# vcal_hi), carried to 0.20, 0.325 and 0.45 V and to the pump's rails along
# the slope of the nearer typed segment
set band7 {
    {0.08  9.087e9}
    {0.20  8.172e9}
    {0.25  7.79e9}
    {0.288 7.50e9}
    {0.325 7.358e9}
    {0.40  7.07e9}
    {0.45  6.878e9}
    {0.62  6.225e9}
}

# other bands 6.7% apart at every vctrl
set ring [dict create 7 $band7]
for {set code 0} {$code < 16} {incr code} {
    if {$code == 7} continue
    set scale [expr {1.067 ** (7 - $code)}]
    set points {}
    foreach pair $band7 {
        lassign $pair vctrl frequency
        if {$vctrl in {0.20 0.325 0.45}} {
            lappend points [list $vctrl [format %.6g [expr {$frequency * $scale}]]]
        }
    }
    dict set ring $code $points
}

# pump current, 1.49 uA (16 + code), with the measured 35.7 uA at code 8
set icp {{0 23.84e-6} {8 35.7e-6} {16 47.68e-6} {31 70.03e-6}}

set fit [dict create \
    corner    tt \
    vdd       0.70 \
    fref      250e6 \
    ring      $ring \
    vrail_lo  0.08 \
    vrail_hi  0.62 \
    icp       $icp \
    pd_gain   1.0 \
    pd_code   8 \
    pd_offset 0.0 \
    reset_s   43e-12 \
    divider_s 60e-12 \
    r1        8.6e3 \
    c1        14.6e-12 \
    c2        0.30e-12 \
    r3        15e3 \
    c3        56.45e-15 \
    cin       4e-15 \
    f_offset  0.0]
unset band7 ring icp code scale points pair vctrl frequency
