PYTHON := $(firstword $(wildcard .venv/bin/python) python3)

.PHONY: all setup detector layout primitives test clean

all: setup detector

setup: .venv/bin/quill-sizer

.venv/bin/quill-sizer: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

layout:
	$(PYTHON) -m quill_sizer.cli layout detector

primitives:
	$(PYTHON) -m quill_sizer.layout.primitive_library build/gds/primitives
	signoff run signoff/primitives.toml --only drc,lvs,pex

detector: layout
	signoff run signoff/detector.toml

test: setup
	.venv/bin/python -m pytest -q tests

clean:
	rm -rf build
