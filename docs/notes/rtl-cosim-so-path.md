# rtl: the d_cosim library path in a deck

Symptom: `simulation="$ROOT/pll_lf_cosim.so"` with ROOT set in the environment failed:
"Cannot open shared library $ROOT/wide.so" (a probe deck, not kept). A relative path
is taken from the run folder, which ngrun and signoff make fresh for every run.

Cause: ngspice does not expand environment variables in a model's string parameter. signoff
replaces `$ROOT` / `${ROOT}` by the project's root in a deck and the project files it
includes (its docs: "$ROOT is the project's (for d_cosim and data files)"); ngrun does not.

Fix: decks name the library `$ROOT/build/cosim/pll_lf_cosim.so`; tools/ngrun does the
replacement for runs by hand. Checked both ways: `signoff sim` on a probe configuration and
`make cosim-demo` (tools/ngrun) print the same figures. A quoted `simulation` path keeps its
case (a library under UP/Wide.so loaded, in a probe deck), unlike the sim_args case that
signoff works around for Icarus.

Also: vlnggen names the library after the first argument ending in `.v` (none: an empty
name). The build links the wrapper in as build/cosim/pll_lf_cosim.v, so the library is
build/cosim/pll_lf_cosim.so.
