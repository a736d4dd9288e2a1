CARGO ?= cargo
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all build fit test clean check-geometry

all: build

build:
	$(CARGO) run --locked --release -q -p dipper -- build
	$(CARGO) run --locked --release -q -p dipper -- size

# refit of the committed kit constants
fit:
	$(CARGO) run --locked --release -q -p dipper -- fit --out sizing/fit.toml

test: build check-geometry
	$(CARGO) test --locked --workspace
	$(PYTHON_EXE) checks/test_geometry.py
	signoff run signoff/reference.toml

check-geometry: build
	$(PYTHON_EXE) checks/geometry.py build/gds/dt_pnp_array.gds

clean:
	rm -rf build
