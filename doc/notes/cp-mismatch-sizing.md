# cp: current source size for the mismatch run

The mismatch run is dominated by the four current source arrays (main and
replica, source and sink). Zeroing every threshold offset except those of the
arrays left seed 4 at 4.5%, against 0.3% for the buffer alone and 0.08% for the
error amplifiers alone.

With units of 24 fins the worst of 30 seeds was 5.1%, and with 36 fins 4.31%
(`signoff sim signoff/mazclk.toml cp_mismatch --corner tt`). Units of 64 fins
give 3.33%, under the specification's 4%. The 60 mV source degeneration is
kept, because the control range leaves no room for more.
