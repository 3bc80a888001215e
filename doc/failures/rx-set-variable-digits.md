# ngspice rounds set variables to six digits

The aperture bench bisects the log of the pulse amplitude inside a `.control` loop and keeps the window ends in `set` variables. ngspice stores a number assigned with `set` at six significant digits, so an end that was never moved came back as -1.36258 instead of -1.362578. The comparison against the starting end failed, and delays where no pulse could flip the decision got a small false weight instead of zero.

The window ends now start at short values (-8.3 and -1.4), and both benches compare a final window with its starting ends through a tolerance.
