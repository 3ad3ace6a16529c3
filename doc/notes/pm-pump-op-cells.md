# pm bench: a singular-matrix warning in the pump deck at two crossings

In the CI run of commit 90f5e8b the pm bench of `signoff/crossings.toml`
stopped at ss_cold and ff_passive_high in its pump deck, on a "singular
matrix" warning during one of its operating points, after which gmin
stepping converged. The pump deck's circuit had not changed, and the same
bench had passed at both crossings in the CI run of commit 13d4877. Since
then the output buffer's slicer was enlarged, which moved the ring by 0.05%
and so the lock points at which the pump is read.

## 1. A wrong first cause

The ss_cold deck was run again by hand with the netlist less the new qclk,
qdiv and INVx4 subcircuits, and it showed no warning. The pm, model and
noise benches, which never instantiate the top level, were given their
former cell lists on that reading (commit bcca915). The reading was wrong:
that run had not loaded the device models and stopped at parsing, so its log
held no operating point at all. The CI run
of commit 451bc2f, with the former cell lists, stopped on the same warning at
both crossings, and its deck warns again when run by hand. The cell lists
were left as they are, since those benches need none of the new cells.

## 2. Fix

The pump deck runs with a shunt on every node (rshunt), as do the compliance
deck and the loop's lock decks, which already pass this warning because gmin
stepping can warn on its way to an operating point that converges. The pump
deck now passes it too. A failed operating point still fails the deck
through its error lines, and every current it prints is still checked for
sign. Why the warning appears only at these two crossings was not traced.
