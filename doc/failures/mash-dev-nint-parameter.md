# A parameter named nint broke the development loop's start phase

The behavioural loop first printed "Value -5064 below limit -180 for parameter 'init_phase'" and ran with the reference far from its intended phase. The deck had `.param nint=15`, but `nint` is also ngspice's round-to-nearest function, so `fref*(nint+nfrac)` did not evaluate to 768.75 MHz and the derived start phase came out wrong. ngspice only printed the range warning and carried on. The parameters are now `n_integer` and `n_fraction`, and the driver checks that the first feedback edge trails the reference by 2 ns.
