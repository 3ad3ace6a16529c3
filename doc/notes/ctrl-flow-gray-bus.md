# Controller flow: top bit of the Gray bus left out of its exception

The first flow run of the controller named the Gray registers
(`fdivcount.gray_fdiv*`) as the start of the Gray bus's maximum-delay
exception. Synthesis merges `gray_fdiv[7]` with `binary_fdiv[7]`, because the
top bits of a binary count and its Gray code are equal, so the netlist has no
register of that name and the exception covered bits 0 to 6 only.

The path from `binary_fdiv[7]` to `gray_meta[7]` was then timed as an ordinary
path from fdiv to the falling clk_ref edge. With periods of 1851 and 4000 ps
the closest edge pair is only a few picoseconds apart, so this path missed
setup by 63 ps at the flow's slow corner and hold by 38 ps at that corner and
15 ps at the fast one, and the flow's own repair could not close it. These
figures come from a one-off scratch run of the stock flow with
`flow/ctrl.mk` and a timing session on its routed layout, which the
repository does not repeat.

The exception now starts from the fdiv clock and ends at the D pins of
`gray_meta`, which holds for every bit whatever synthesis merges. The only
fdiv paths into the reference domain are those of the Gray bus. After the
change the path is held to one fdiv period and no longer appears among the
violations. The flow bench (`tclsh bench/flow.tcl`, section 4 of
ctrl-flow.md) shows the result.
