# Results lost between divider runs

The divider deck runs one transient per channel code and per frequency. The first complete deck kept each count in a vector made with `let` after its run. Such a vector belongs to that run's plot and cannot be seen once the next run has opened its own, so the counts printed at the end would have been missing. That deck was stopped before it finished. Settings that every run reads (input period, channel levels, stop time) are now made in the const plot (`setplot const`) before each run, and each result is kept in a shell variable as soon as it is measured.
