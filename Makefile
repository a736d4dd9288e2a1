CARGO ?= cargo
PYTHON_EXE ?= /opt/eda/bin/python3
GDS := build/gds

.PHONY: all build fit test clean check-geometry check-centroid check-rings check-resistors check-implants checks figures

all: build

# sizing first, because dipper build reads the design point
build:
	$(CARGO) run --locked --release -q -p dipper -- size
	$(CARGO) run --locked --release -q -p dipper -- build

# refit of the committed kit constants
fit:
	$(CARGO) run --locked --release -q -p dipper -- fit --out sizing/fit.toml

test: build checks
	$(CARGO) test --locked --workspace
	$(PYTHON_EXE) checks/test_geometry.py
	$(PYTHON_EXE) checks/test_centroid.py
	$(PYTHON_EXE) checks/test_rings.py
	$(PYTHON_EXE) checks/test_resistors.py
	$(PYTHON_EXE) checks/test_implants.py
	$(PYTHON_EXE) benches/test_benches.py
	$(PYTHON_EXE) benches/test_startup.py
	signoff run signoff/reference.toml

checks: check-geometry check-centroid check-rings check-resistors check-implants

check-geometry: build
	$(PYTHON_EXE) checks/geometry.py $(GDS)/dt_pnp_array.gds

check-centroid: build
	$(PYTHON_EXE) checks/centroid.py $(GDS)/dt_nmos_pair.gds --cell dt_nmos_pair --device ga --device gb --dummy vss
	$(PYTHON_EXE) checks/centroid.py $(GDS)/dt_pmos_mirror.gds --cell dt_pmos_mirror --by drain --gate gate --source vdd --dummy vdd \
		--device out_a --device out_b --device out_c --device out_d --device out_e
	$(PYTHON_EXE) checks/centroid.py $(GDS)/dt_opamp_bias.gds --cell dt_opamp_bias --by drain --gate gate --source vdd --dummy vdd --device gate --device nbias
	$(PYTHON_EXE) checks/centroid.py $(GDS)/dt_opamp_sink.gds --cell dt_opamp_sink --by drain --gate gate --source vss --dummy vss --device gate --device out
	$(PYTHON_EXE) checks/centroid.py $(GDS)/dt_opamp_tail.gds --cell dt_opamp_tail --by drain --gate gate --source vss --dummy vss --device gate --device tail
	$(PYTHON_EXE) checks/centroid.py $(GDS)/dt_opamp_load.gds --cell dt_opamp_load --by drain --gate d1 --gate x --source vdd --dummy vdd \
		--device d1 --device x --device n6

# dt_guard_ring also stands in for the LVS that signoff can't run on a cell with no device
check-rings: build
	$(PYTHON_EXE) checks/rings.py $(GDS)/dt_guard_ring.gds --cell dt_guard_ring --ring vss:p --ring vdd:n
	$(PYTHON_EXE) checks/rings.py $(GDS)/dt_nmos_pair.gds --cell dt_nmos_pair --ring vss:p

# signoff's LVS compares each resistor's merged size with the schematic, not its segments with the design point
check-resistors: build
	signoff extract signoff/reference.toml dt_resistor_core dt_resistor_divider
	$(PYTHON_EXE) checks/resistors.py build/extracted build/sizing/design_point.toml

# signoff's DRC doesn't report the implants' enclosure of diffusion and tap (psd.5a, psd.5b, nsd.5a, nsd.5b).
# Every cell of signoff's library is checked but the two capacitors, which hold no diffusion or tap,
# and each cell is run even when one before it fails.
CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]$$/\1/p' signoff/reference.toml | tr -d '",')
IMPLANT_CELLS := $(filter-out dt_mim_cap dt_mim_strip,$(CELLS))

check-implants: build
	@test -n "$(IMPLANT_CELLS)" || { echo "check-implants: no cells read from signoff/reference.toml"; exit 1; }
	status=0; for cell in $(IMPLANT_CELLS); do $(PYTHON_EXE) checks/implants.py $(GDS)/$$cell.gds --cell $$cell || status=1; done; exit $$status

# pictures for the documents, committed
figures: build
	$(PYTHON_EXE) doc/figures/render.py $(GDS)/dt_pmos_mirror.gds doc/figures/dt_pmos_mirror.png --cell dt_pmos_mirror
	$(PYTHON_EXE) doc/figures/render.py $(GDS)/dt_opamp.gds doc/figures/dt_opamp.png --cell dt_opamp
	$(PYTHON_EXE) doc/figures/render.py $(GDS)/dt_resistor_core.gds doc/figures/dt_resistor_core.png --cell dt_resistor_core
	$(PYTHON_EXE) doc/figures/render.py $(GDS)/dt_resistor_divider.gds doc/figures/dt_resistor_divider.png --cell dt_resistor_divider
	$(PYTHON_EXE) doc/figures/render.py $(GDS)/dt_reference.gds doc/figures/dt_reference.png --cell dt_reference
	$(CARGO) run --locked --release -q -p dipper -- floorplan
	$(PYTHON_EXE) doc/figures/floorplan.py build/floorplan/dt_reference.csv doc/figures/dt_reference_floorplan.svg

clean:
	rm -rf build
