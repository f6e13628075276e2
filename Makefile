# -----------------------------------------------------------------------------
# Makefile  Noriq build, tests and sign-off
# -----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/noriq.toml

GENERATED := spice/noriq_array.spice spice/noriq_analog.spice benches/select.inc

.PHONY: all generated check-generated test pytest top signoff pair-equivalence clean

all: generated netlists layout cosim

include rtl/Makefile.inc
include xschem/Makefile.inc
include crossings/Makefile.inc
include layout/Makefile.inc
include benches/lock.mk

# -----------------------------------------------------------------------------
# Generated netlists
# -----------------------------------------------------------------------------

generated: $(GENERATED)

spice/noriq_array.spice: tools/gen_array.py
	$(PYTHON) tools/gen_array.py > $@

spice/noriq_analog.spice benches/select.inc &: tools/gen_analog.py
	$(PYTHON) tools/gen_analog.py

# The committed netlists must equal what their generators write now.
check-generated:
	@mkdir -p build/generated
	$(PYTHON) tools/gen_array.py > build/generated/noriq_array.spice
	cmp build/generated/noriq_array.spice spice/noriq_array.spice
	cp spice/noriq_analog.spice build/generated/noriq_analog.committed
	cp benches/select.inc build/generated/select.committed
	$(PYTHON) tools/gen_analog.py
	cmp spice/noriq_analog.spice build/generated/noriq_analog.committed
	cmp benches/select.inc build/generated/select.committed

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

pytest:
	PYTHONPATH=python $(PYTHON) -m pytest -q -p no:cacheprovider tests

test: check-generated check-netlists rtl-lint rtl-test pytest

# -----------------------------------------------------------------------------
# Whole circuit and sign-off
# -----------------------------------------------------------------------------

top: all
	$(SIGNOFF) sim $(CONFIG) top --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

# Reduced and full-array pair benches without mismatch at every corner; the
# results are recorded by hand in doc/pair_equivalence.rst.
pair-equivalence: all
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim $(CONFIG) pair --corner $$corner --samples 0 || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) pair_full --corner $$corner --samples 0 || exit 1; \
	done

clean:
	rm -rf build
