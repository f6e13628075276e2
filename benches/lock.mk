# -----------------------------------------------------------------------------
# lock.mk  Lock-range sweep of the VCO pair
# -----------------------------------------------------------------------------

LOCK_DELTAS := 1,0.5,0.2,0.1,0.05
LOCK_OUT    := build/signoff/lock-sweep
LOCK_LOG    := $(LOCK_OUT)/spec/lock/tt/command.log

.PHONY: lock-sweep

# One beat at 0.05% lasts about 20 us, so the sweep stays out of CI, which
# holds the lock bench's own point. The results are recorded by hand in the
# lock range record.
lock-sweep: all
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --samples 0 -D lock_deltas=$(LOCK_DELTAS) --out $(LOCK_OUT)
	@awk -F' = ' ' \
	  /^(free_pct|both_pct|beat_ratio|adler_pct|locked|window_us|cpu_s)_/ { \
	    point = $$1; sub(/.*_/, "", point); figure = substr($$1, 1, length($$1) - length(point) - 1); \
	    gsub(/p/, ".", point); sub(/^m/, "-", point); \
	    if (!(point in seen)) { seen[point] = 1; order[++count] = point } \
	    value[point, figure] = $$2 } \
	  /^(lock_range_pct|largest_locked_pct|cpu_s) / { total[$$1] = $$2 } \
	  END { \
	    format = "%-9s %-10s %-10s %-7s %-10s %-7s %-10s %s\n"; \
	    printf format, "delta_%", "free_%", "both_%", "ratio", "adler_%", "locked", "window_us", "cpu_s"; \
	    for (i = 1; i <= count; i++) { p = order[i]; \
	      printf format, p, value[p, "free_pct"], value[p, "both_pct"], value[p, "beat_ratio"], \
	        value[p, "adler_pct"], value[p, "locked"], value[p, "window_us"], value[p, "cpu_s"] } \
	    printf "lock_range_pct = %s, largest_locked_pct = %s, cpu_s = %s\n", \
	      total["lock_range_pct"], total["largest_locked_pct"], total["cpu_s"] }' $(LOCK_LOG)
