# A stop time of a split search was stepped over

With a 20 ps longest step, the trimmed bench on the comparator stand-in ran through its first stop
and printed that the residual search saw one answer only. `stop when time = t` holds only when a
time point equals t within a few units in the last place. The sources' corners sit on a 50 ps
grid, and 20 ps steps from one corner added up to the next stop time with a rounding error but
were not cut to land on it, so no point matched. A simple circuit steps at the longest step
throughout, which shows it at once. The column decks, whose steps vary, had not shown it at
10 ps.

Fix: the searching decks hold the step to a value that does not divide 50 ps (14.25 ps in
`trim_residual.sp`, 9.5 ps in `held_code.sp`, 4.75 ps in `small_input.sp`), and each checks the
time at every stop and ends with an error when a stop was missed.
