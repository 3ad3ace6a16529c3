# pm bench: the pump's operating points and the cell list

In the CI run of commit 90f5e8b the pm bench of `signoff/crossings.toml`
stopped at ss_cold and ff_passive_high in its pump deck, on a "singular
matrix" warning during one of its operating points, which gmin stepping then
solved. The pump deck had not changed. Its netlist had: the bench's cell list
had gained qclk, qdiv and the kit's INVx4, which the top-level subcircuit
`mazclk` (included in every block deck) now instantiates, although no pm deck
instantiates that subcircuit.

The ss_cold pump deck of that run, run again by hand, warned once with the
new netlist and not at all with the same netlist less the qclk, qdiv and
INVx4 subcircuits. The circuit solved is the same in both, and the cause
inside ngspice was not traced.

The pm, model and noise benches, which never instantiate the top level, keep
their former cell lists in every configuration, so their decks are the
circuits they were. Only the loop bench, which instantiates `mazclk`, lists
the new cells. The block decks still fail on any such warning.
