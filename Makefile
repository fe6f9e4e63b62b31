# humwell: build, demo and test.
#   make demo   the whole column at the typical corner, fast mode: prints the counts and errors
#   make test   the project's tests (pytest), then the sign-off run, whole
#   make rtl    compiles the logic and the bench tops for ngspice's d_cosim (Icarus)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/humwell.toml

.PHONY: all demo test pytest signoff build clean
all: build

include mk/rtl.mk

build: rtl

demo: build
	$(SIGNOFF) sim $(CONFIG) func --corner tt --at quiet=0 --at vdda=0.50

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
