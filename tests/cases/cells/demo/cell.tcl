# demo -- the small cell the spec and report tests' tables name (tests/cases/spec/).
# It has the benches those tables take figures from, and nothing to build.
ports VDD VSS
