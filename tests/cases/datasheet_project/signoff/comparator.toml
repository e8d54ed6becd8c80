# Planted faults in the form of the project's signoff/comparator.toml, for tests/datasheet.rs and tests/verilog.rs

name = "comparator"

# The run in built/signoff/comparator holds a verdict on the guard-ring fault alone, so plant only that one.
[[fault]]
name = "guard_ring_deleted"
patch = "tests/faults/guard_ring_deleted.patch"
build = "make views"
command = "make check-layout"
says = "guard ring missing around"
