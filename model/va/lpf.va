// ----------------------------------------------------------------------------
// lpf.va  loop filter with pump output stage and force switches
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module lpf(pump, top, vctrl, up, dn, icp, en, force1, force0);
    inout pump, top, vctrl;
    input up, dn, icp, en, force1, force0;
    electrical pump, top, vctrl, up, dn, icp, en, force1, force0;

    // filter, as in the lpf cell; c3 holds the wire capacitance of out
    parameter real r1       = 1.72e3    from (0:inf);
    parameter real c1       = 73e-12    from (0:inf);
    parameter real c2       = 1.5e-12   from (0:inf);
    parameter real r3       = 1.5e3     from (0:inf);
    parameter real c3       = 431.15e-15 from (0:inf);
    parameter real cin      = 19.3e-15  from [0:inf);

    // pump: icp in amperes per volt, up, dn, en and force levels in 0 to 1
    parameter real iunit    = 1e-6      from (0:inf);
    parameter real qoffset  = 0.0;
    parameter real treset   = 40e-12    from (0:inf);
    parameter real vrail_lo = 0.08;
    parameter real vrail_hi = 0.62;
    parameter real wrail    = 0.015     from (0:inf);

    // force buffer through its switches; rforce scales with C1, so the force
    // moves C1 with the time constant of the unscaled filter (14.6 ns)
    parameter real vcal_lo  = 0.25;
    parameter real vcal_mid = 0.325;
    parameter real vcal_hi  = 0.40;
    parameter real rforce   = 200       from (0:inf);

    real current, source, sink, offset, enable, bit1, bit0, lo_on, mid_on, hi_on, released;

    analog begin
        enable = V(en);
        bit1 = V(force1);
        bit0 = V(force0);
        lo_on  = bit0 * (1.0 - bit1);
        mid_on = bit1 * (1.0 - bit0);
        hi_on  = bit1 * bit0;
        released = 1.0 - (lo_on + mid_on + hi_on);

        // Source and sink currents fall to half at vrail_hi and vrail_lo.
        current = iunit * V(icp);
        source = current * V(dn) * 0.5 * (1.0 - tanh((V(pump) - vrail_hi) / wrail));
        sink   = current * V(up) * 0.5 * (1.0 + tanh((V(pump) - vrail_lo) / wrail));
        offset = qoffset / treset * V(up) * V(dn);

        // While forced, pump and idle node are joined through the switches, so
        // the steered current no longer reaches the filter.
        I(pump) <+ -enable * released * (source - sink + offset);

        // force buffer on the pump node and the top of C1
        I(pump) <+ enable * (lo_on * (V(pump) - vcal_lo) + mid_on * (V(pump) - vcal_mid)
                             + hi_on * (V(pump) - vcal_hi)) / rforce;
        I(top)  <+ enable * (lo_on * (V(top) - vcal_lo) + mid_on * (V(top) - vcal_mid)
                             + hi_on * (V(top) - vcal_hi)) / rforce;

        // filter
        I(pump, top)   <+ V(pump, top) / r1;
        I(top)         <+ c1 * ddt(V(top));
        I(pump)        <+ c2 * ddt(V(pump));
        I(pump, vctrl) <+ V(pump, vctrl) / r3;
        I(vctrl)       <+ (c3 + cin) * ddt(V(vctrl));
    end
endmodule
