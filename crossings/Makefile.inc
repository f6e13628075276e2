# -----------------------------------------------------------------------------
# Makefile.inc  Once-only bench runs at the corner crossings
# -----------------------------------------------------------------------------

CROSSINGS_CONFIG  := crossings/noriq_crossings.toml
CROSSINGS_OUT     := build/crossings
CROSSINGS_BENCHES := pair headroom startup loop sampler
CROSSINGS_CORNERS := ss_cold_high ff_hot_low ss_rc_low ff_rc_high
CROSSINGS_RUNS    := $(foreach bench,$(CROSSINGS_BENCHES),\
                       $(foreach corner,$(CROSSINGS_CORNERS),$(CROSSINGS_OUT)/$(bench)/$(corner).figures))

.PHONY: corner-crossings crossings-runs crossings-table

# -----------------------------------------------------------------------------
# Every bench at every crossing
# -----------------------------------------------------------------------------

# Every run starts afresh. The sub-make forces -j 2 whatever the caller gave,
# so no more than two ngspice runs share the machine. The lines are printed
# even after a failed run, and the target then fails.
corner-crossings: generated netlists
	rm -rf $(CROSSINGS_OUT)
	$(MAKE) --no-print-directory -j 2 -k crossings-runs; runs=$$?; \
	  $(MAKE) --no-print-directory crossings-table; table=$$?; \
	  test $$runs -eq 0 -a $$table -eq 0

crossings-runs: $(CROSSINGS_RUNS)

# The sign-off command's own lines of every run: its figures and its verdict on
# each row that the configuration holds. A run without its figure line fails,
# and so does a voided one, whose line names the bench but holds no figure.
crossings-table:
	@status=0; for run in $(CROSSINGS_RUNS:.figures=); do \
	  bench=$$(basename $$(dirname $$run)); corner=$$(basename $$run); \
	  grep -E "^$$bench $$corner:|^row " $$run.log; \
	  grep -qE "^$$bench $$corner: [A-Za-z_][A-Za-z0-9_]*=" $$run.log || \
	    { echo "$$bench $$corner: no figures" >&2; status=1; }; \
	done; exit $$status

# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

# signoff exits 1 for a missed row too, so its status is kept beside the
# figures rather than stopping the other runs. The figures are every "name = number"
# line of the bench's own log: run.log for a deck, command.log for a command.
$(CROSSINGS_OUT)/%.figures: $(CROSSINGS_CONFIG)
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(firstword $(subst /, ,$*)) --corner $(notdir $*) \
	  --samples 0 --out $(CROSSINGS_OUT)/$* > $(CROSSINGS_OUT)/$*.log 2>&1; \
	  echo "signoff_exit = $$?" > $@.part
	@for log in $(CROSSINGS_OUT)/$*/spec/*/*/run.log $(CROSSINGS_OUT)/$*/spec/*/*/command.log; do \
	  if [ -f "$$log" ]; then \
	    grep -E '^[[:space:]]*[A-Za-z_][A-Za-z0-9_]*[[:space:]]*=[[:space:]]*[-+]?[0-9.]+([eE][-+]?[0-9]+)?[[:space:]]*$$' \
	      "$$log" >> $@.part || true; \
	  fi; \
	done
	@mv $@.part $@
	@cat $(CROSSINGS_OUT)/$*.log
