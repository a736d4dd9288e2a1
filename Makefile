CARGO ?= cargo

.PHONY: all build test clean

all: build

build:
	$(CARGO) run --locked --release -q -p dipper -- build

test: build
	$(CARGO) test --locked --workspace
	signoff run signoff/reference.toml

clean:
	rm -rf build
