# one ngspice run per corner, view and rref error (30 seeds each) and one nominal run per
# corner and view, one thread each, as many at once as this machine has CPUs
NULL_WORKERS ?= $(shell nproc)

.PHONY: null
null: netlists pex | setup
	$(WANGLE) null --workers $(NULL_WORKERS)
