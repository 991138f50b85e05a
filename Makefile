# zuna-tally: `make` builds and signs off the library, `make test` runs the tests.
SHELL := /bin/bash
.DEFAULT_GOAL := all
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
export TMPDIR := /tmp

PYTHON311 ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: all venv gds signoff test cell clean help

help:
	@echo "make            build every cell and view, run sign-off, print the table"
	@echo "make test       run the test suite (what CI runs)"
	@echo "make cell CELL=zt_inv_x1   build and sign off one cell"
	@echo "make clean      remove build/"

$(VENV)/.stamp: requirements.txt
	@test -x $(PY) || $(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

venv: $(VENV)/.stamp

all: venv
	$(PY) -m zunatally.signoff -j $(JOBS)

gds: venv
	$(PY) -m zunatally.build

cell: venv
	@test -n "$(CELL)" || { echo "usage: make cell CELL=<name>"; exit 2; }
	$(PY) -m zunatally.signoff -j $(JOBS) $(CELL)

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf build
