# ------------------------------------------------------------------------------
# frontend_edges.toml -- test case: runs frontend_edges.sp through signoff sim
# ------------------------------------------------------------------------------
# Not a sign-off configuration. It lists the test case's deck alone, for
# tests/cases/frontend_edges.tcl.

include = "signoff/myscad.limits.toml"

[spice]
options = "reltol=4e-4 klu"

[[bench]]
name = "frontend_edges"
deck = "tests/cases/frontend_edges.sp"
