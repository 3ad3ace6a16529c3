# vco: bench control script

The first vco bench wrote the tuning table with `wrdata` straight from the
const plot. ngspice wrote a single row, because the const plot's scale has
one point, and `set wr_singlescale` made the run fail with "Option
'singlescale' not possible", so signoff saw no figures at any corner. The
bench now runs a short DC sweep of an isolated index source and copies the
table into that plot under new names, so wrdata has a 48-point scale.

In the same run the table's vctrl column was all zero. Its vector was named
`tune`, which is also a node of the bench, so each write went into the node
vector of the transient plot and was destroyed with it. The column is now
`vtuning`. Vectors of the control script must not share a name with a node.
