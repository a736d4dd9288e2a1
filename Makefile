CARGO ?= cargo
PYTHON_EXE ?= /opt/eda/bin/python3
GDS := build/gds

.PHONY: all build fit test clean check-geometry check-centroid check-rings checks

all: build

build:
	$(CARGO) run --locked --release -q -p dipper -- build
	$(CARGO) run --locked --release -q -p dipper -- size

# refit of the committed kit constants
fit:
	$(CARGO) run --locked --release -q -p dipper -- fit --out sizing/fit.toml

test: build checks
	$(CARGO) test --locked --workspace
	$(PYTHON_EXE) checks/test_geometry.py
	$(PYTHON_EXE) checks/test_centroid.py
	$(PYTHON_EXE) checks/test_rings.py
	signoff run signoff/reference.toml

checks: check-geometry check-centroid check-rings

check-geometry: build
	$(PYTHON_EXE) checks/geometry.py $(GDS)/dt_pnp_array.gds

check-centroid: build
	$(PYTHON_EXE) checks/centroid.py $(GDS)/dt_nmos_pair.gds --cell dt_nmos_pair --device ga --device gb --dummy vss

# dt_guard_ring also stands in for the LVS that signoff can't run on a cell with no device
check-rings: build
	$(PYTHON_EXE) checks/rings.py $(GDS)/dt_guard_ring.gds --cell dt_guard_ring --ring vss:p --ring vdd:n
	$(PYTHON_EXE) checks/rings.py $(GDS)/dt_nmos_pair.gds --cell dt_nmos_pair --ring vss:p

clean:
	rm -rf build
