# Planted faults in the form of the project's signoff/comparator.toml, for tests/report.rs

name = "comparator"

[[fault]]
name = "tail_cascode_removed"
patch = "tests/faults/tail_cascode_removed.patch"
build = "make views"
fails = "spec:cmrr"

[[fault]]
name = "load_pmos_narrow"
patch = "tests/faults/load_pmos_narrow.patch"
build = "make views"
fails = "spec:offset"

[[fault]]
name = "second_stage_bias_halved"
patch = "tests/faults/second_stage_bias_halved.patch"
build = "make views"
fails = "spec:delay"

[[fault]]
name = "guard_ring_deleted"
patch = "tests/faults/guard_ring_deleted.patch"
build = "make views"
command = "make check-layout"
says = "guard ring missing around"

[[fault]]
name = "tail_cascode_gate_on_ibias"
patch = "tests/faults/tail_cascode_gate_on_ibias.patch"
build = "make views"
fails = "spec:mt_margin"

[[fault]]
name = "input_pair_swapped"
patch = "tests/faults/input_pair_swapped.patch"
build = "make views"
fails = "spec:offset"
release = true
