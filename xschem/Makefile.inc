# -----------------------------------------------------------------------------
# Makefile.inc  Leaf cell netlists from xschem
# -----------------------------------------------------------------------------

XSCHEM       ?= xschem
XSCHEM_CELLS := noriq_unit noriq_saff noriq_monitor noriq_bias noriq_cross noriq_vcopair
XSCHEM_BUILD := build/xschem

# xschem writes its recent-file list under $HOME/.xschem and makes the folder
# when it is missing, so it runs with a home folder of its own under build/.
XSCHEM_HOME  := $(abspath $(XSCHEM_BUILD)/home)
XSCHEM_FLAGS := -n -s -q -x -r --rcfile $(abspath xschem/xschemrc)
XSCHEM_RULE  := ----------------------------------------------------------------------------

XSCHEM_CHECKS := $(XSCHEM_CELLS:%=check-netlist-%)

.PHONY: netlists check-netlists $(XSCHEM_CHECKS)

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

# $(call xschem-netlist,CELL,FILE) writes the netlist of xschem/CELL.sch to
# FILE. Only the .subckt of xschem's output is kept, because its header holds
# the schematic's absolute path. The banner's description is the schematic's.
# Benches probe inner nodes by name, so a net that xschem had to name itself
# (net1, net2) stops the build.
define xschem-netlist
@command -v $(XSCHEM) > /dev/null || { echo "$(XSCHEM) not found" >&2; exit 1; }
@grep -q '^\* $(1)\.sch  ' xschem/$(1).sch || { echo "xschem/$(1).sch has no banner" >&2; exit 1; }
@mkdir -p $(XSCHEM_BUILD)/raw $(XSCHEM_HOME) $(dir $(2))
HOME=$(XSCHEM_HOME) $(XSCHEM) $(XSCHEM_FLAGS) -o $(abspath $(XSCHEM_BUILD)/raw) -N $(1).spice \
  $(abspath xschem/$(1).sch) > $(XSCHEM_BUILD)/raw/$(1).log 2>&1 || { cat $(XSCHEM_BUILD)/raw/$(1).log; exit 1; }
@if grep -qE '(^| )net[0-9]+( |$$)' $(XSCHEM_BUILD)/raw/$(1).spice; then \
  echo "xschem/$(1).sch has a net without a label" >&2; exit 1; fi
@{ echo '* $(XSCHEM_RULE)'; \
  sed -n 's/^\* $(1)\.sch  /* $(1).spice  /p' xschem/$(1).sch; \
  echo '* $(XSCHEM_RULE)'; \
  echo '* Written by xschem from xschem/$(1).sch by `make netlists`. Do not edit by hand.'; \
  echo; \
  sed -n '/^\.subckt /,/^\.ends/{/^\*\.PININFO /d;p;}' $(XSCHEM_BUILD)/raw/$(1).spice; \
} > $(2)
endef

netlists: $(XSCHEM_CELLS:%=spice/%.spice)

$(XSCHEM_CELLS:%=spice/%.spice): spice/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc xschem/Makefile.inc
	$(call xschem-netlist,$*,$@)

# The committed netlists must equal what xschem writes now.
check-netlists: $(XSCHEM_CHECKS)

$(XSCHEM_CHECKS): check-netlist-%:
	$(call xschem-netlist,$*,$(XSCHEM_BUILD)/check/$*.spice)
	cmp $(XSCHEM_BUILD)/check/$*.spice spice/$*.spice
