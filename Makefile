PYTHON := .venv/bin/python

.PHONY: all setup tables size check detector sigma layout primitives test bench-tables clean

all: setup tables size check detector sigma

setup: .venv/bin/quill-sizer

.venv/bin/quill-sizer: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

tables: setup
	$(PYTHON) -m quill_sizer.cli tables detector

size: tables
	$(PYTHON) -m quill_sizer.cli size detector

check: tables
	$(PYTHON) -m quill_sizer.cli check detector

layout: setup
	$(PYTHON) -m quill_sizer.cli layout detector

primitives: setup
	$(PYTHON) -m quill_sizer.layout.primitive_library build/gds/primitives
	signoff run signoff/primitives.toml --only drc,lvs,pex

detector: size layout
	signoff run signoff/detector.toml

# Reads the mismatch samples of the last sign-off run
sigma: tables
	$(PYTHON) -m quill_sizer.cli check detector --samples build/signoff/detector/spec/values.csv

test: setup
	$(PYTHON) -m pytest -q -rx tests

bench-tables: setup
	$(PYTHON) studies/table_benchmark.py

clean:
	rm -rf build
