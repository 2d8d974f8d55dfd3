# Tests of the extractor, the model's fit and the project's own checks; further test
# fragments can add their own prerequisites to test
.PHONY: test imd-test
test: imd-test

imd-test:
	tclsh tests/run.tcl
