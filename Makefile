# usrail: the two jobs of the README. Both first make sure the tools are there.
JOBS ?= $(shell nproc)

.PHONY: setup signoff test
setup:
	@scripts/setup.sh

# Sign-off of the rail clamp: layout, DRC, LVS, guard ring, benches on both views, faults, check.
signoff: setup
	bin/usrail signoff rclamp --jobs $(JOBS)

# The test suite (unit tests and the sign-off itself); ends with "N passed, N failed".
test: setup
	tclsh tests/all.tcl
