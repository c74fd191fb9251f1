# RF budget of the pair: make -f studies/pair_rf/Makefile
SHELL := /bin/bash
HERE := studies/pair_rf
RUN := build/study_pair_rf
R := 10

.PHONY: budget results
budget: $(RUN)/budget_5.log $(RUN)/budget_2.5.log

$(RUN)/budget_%.log: $(HERE)/budget.sp
	@mkdir -p $(RUN)/$*
	@printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set num_threads=1' > $(RUN)/$*/.spiceinit
	@sed -e "s#@SIZING@#$(CURDIR)/studies/sizing#; s#@FW@#$*#g; s#@R@#$(R)#g" $< > $(RUN)/$*/run.sp
	@cd $(RUN)/$* && ngspice -b run.sp > run.out 2>&1 && grep -q '^job done' run.out
	@grep '^budget' $(RUN)/$*/run.out > $@

results: budget
	cat $(RUN)/budget_5.log $(RUN)/budget_2.5.log > $(HERE)/results/budget.txt

# The report's eight cells, RF form and plain at the self-mixer's sizes and at the 5 um fingers
# of the sizing point, through signoff with the rf bench: make -f studies/pair_rf/Makefile rf8
CELLS8 := n24:nfet:2.5:24:abba p36:pfet:2.5:36:abba n12:nfet:5:12:abba p18:pfet:5:18:abab
RF8 := $(RUN)/rf8

.PHONY: rf8
rf8:
	@rm -rf $(RF8) && mkdir -p $(RF8)
	@set -e; cells=""; for spec in $(CELLS8); do \
	  IFS=: read name device w fingers pattern <<< "$$spec"; \
	  for rf in 1 0; do \
	    cell=rf8_$${name}_rf$$rf; cells="$$cells $$cell:$$device"; \
	    tclsh lib/generate.tcl pair $$cell $(RF8) device=$$device w=$$w l=0.35 fingers=$$fingers \
	      pattern=$$pattern dummies=2 ring=1 rf=$$rf > /dev/null; \
	  done; \
	done; \
	{ echo 'include = "signoff/primitives.limits.toml"'; echo 'name = "study-pair-rf8"'; echo '[library]'; \
	  printf 'cells = ['; for c in $$cells; do printf '"%s", ' $${c%%:*}; done; echo ']'; \
	  echo 'layout = "$(RF8)/gds/{cell}.gds"'; echo 'schematic = "$(RF8)/netlist/{cell}.spice"'; \
	  for c in $$cells; do cell=$${c%%:*}; device=$${c##*:}; \
	    printf '[[cell]]\nname = "%s"\nparasitics = "rc"\n' $$cell; \
	    printf '[[bench]]\nname = "rf_%s"\ncommand = "bash bench/pair_rf.sh %s %s"\ncell = "%s"\n' $$cell $$cell $$device $$cell; \
	    printf '[[spec]]\nname = "gate_%s"\nfigure = "rf_%s.r_gate_ohm"\nstretch = true\n' $$cell $$cell; \
	  done; } > $(RF8)/rf8.toml
	signoff run $(RF8)/rf8.toml > $(RF8)/signoff.out 2>&1 || true
	@grep -E '^(PASS|FAIL)  (drc|lvs)' $(RF8)/signoff.out
	@for log in build/signoff/study-pair-rf8/spec/rf_*/tt/pair_rf.log; do \
	  cell=$$(basename $$(dirname $$(dirname $$log))); \
	  echo "$${cell#rf_} $$(grep -E '^[a-z_]+ = ' $$log | awk '{printf "%s=%s ", $$1, $$3}')"; \
	done > $(HERE)/results/rf8.txt
	@cat $(HERE)/results/rf8.txt
