# each block's shortest bench once at the crossings of the specification's ranges, outside CI
JOBS ?= 4

.PHONY: crossings
crossings: all
	$(PYTHON) benches/crossings.py --jobs $(JOBS)
