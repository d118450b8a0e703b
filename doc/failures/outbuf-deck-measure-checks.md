# outbuf: deck checks that could not fail

The first outbuf_tb tested a missing measure with `if ( length(x) = 0 )`. When a measure fails, the
vector is undefined, the condition is an error rather than true, and the deck ran on to print and pass.
The checks are now written as `if ( length(x) > 0 ) else quit 1`, which falls to the else branch when the
vector is missing, and a measure repeated in a loop is cleared with `unlet` before each run of it. The same first deck took six minutes
and 3.3 GB because `tran 2p` also capped the internal step at 2 ps and every node was saved. It now saves
only the probed vectors, caps the step at 1/100 of a period and loads the tap with the divider's clocked
cells instead of the whole divider, and it runs in under a minute.
