# A configuration for the tests of .ci/spec_rows.py that names no kind, here or in its include.
include = "tests/cases/spec_rows.limits.toml"
name = "demo"
