# usrail: the two jobs of the README. Both first make sure the tools are there.
JOBS ?= $(shell nproc)
# the clamp's variants (cells/rclamp/cell.tcl): one detector each, each signed off alone
CELLS ?= rclamp_mim rclamp_mos rclamp_mom

.PHONY: setup signoff test
setup:
	@scripts/setup.sh

# Sign-off of each clamp variant: layout, DRC, LVS, guard ring, benches on both views,
# the MOM's capacitance, faults, check; then the detector comparison page from their
# figures (cells/rclamp/doc/datasheet.md) and the whole check with the UNMET list.
signoff: setup
	@for cell in $(CELLS); do bin/usrail signoff $$cell --jobs $(JOBS) || exit 1; done
	bin/usrail datasheet rclamp
	bin/usrail check

# The test suite (unit tests and the sign-off itself); ends with "N passed, N failed".
test: setup
	tclsh tests/all.tcl
